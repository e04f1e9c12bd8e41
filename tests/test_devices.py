import unittest

from test_route_case import run_devices


def boxes(device, terminal):
    found = []
    for part in device["terminals"][terminal]:
        for polygon in part["polygons"]:
            xs, ys = polygon[0::2], polygon[1::2]
            found.append((min(xs), min(ys), max(xs), max(ys)))
    return sorted(found)


class TerminalMaps(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        request = {"cell": "t_maps", "devices": [
            {"name": "MT", "pcell": "nmos", "params": {"w": "80u", "l": "0.5u", "ng": "8"}},
            {"name": "GT", "pcell": "via_stack",
             "params": {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": "1", "vn_rows": "20"}},
            {"name": "RF", "pcell": "rppd",
             "params": {"w": "0.5u", "l": "3.96u", "b": "0", "NumberOfSegments": "2", "SegmentSpacing": "0.7u"}},
            {"name": "RS", "pcell": "rppd",
             "params": {"w": "0.5u", "l": "3u", "b": "0", "NumberOfSegments": "3", "SegmentSpacing": "0.7u"}},
            {"name": "Q1", "pcell": "npn13G2", "params": {"Nx": "1"}},
            {"name": "Q4", "pcell": "npn13G2", "params": {"Nx": "4"}},
        ]}
        cls.devices = {device["name"]: device for device in run_devices(request)["devices"]}

    def test_mos_strips_alternate_from_the_source(self):
        mos = self.devices["MT"]
        sources, drains = boxes(mos, "S"), boxes(mos, "D")
        self.assertEqual(len(sources), 5)
        self.assertEqual(len(drains), 4)
        self.assertEqual(len(boxes(mos, "G")), 8)
        strips = sorted(sources + drains)
        self.assertEqual([box in sources for box in strips], [True, False] * 4 + [True])
        self.assertEqual(mos["terminals"]["G"][0]["layer"], [5, 0])

    def test_via_stack_has_its_metal1_only(self):
        stack = self.devices["GT"]
        self.assertEqual(list(stack["terminals"]), ["T"])
        self.assertEqual(stack["terminals"]["T"][0]["layer"], [8, 0])

    def test_even_segments_number_the_bottom_heads_from_the_left(self):
        first, second = boxes(self.devices["RF"], "1"), boxes(self.devices["RF"], "2")
        self.assertEqual(len(first), 1)
        self.assertEqual(first[0][1], second[0][1])
        self.assertLess(first[0][2], second[0][0])

    def test_odd_segments_put_head_2_at_the_top(self):
        first, second = boxes(self.devices["RS"], "1"), boxes(self.devices["RS"], "2")
        self.assertLess(first[0][3], second[0][1])

    def test_npn_tie_is_the_half_micron_ring_around_trans(self):
        for name, right in (("Q1", 3150), ("Q4", 8700)):
            with self.subTest(name=name):
                tie = self.devices[name]["tie"]
                self.assertEqual(tie["outer"], [-3150, -3130, right, 3580])
                self.assertEqual(tie["inner"], [-2650, -2630, right - 500, 3080])

    def test_only_npn_has_a_tie(self):
        for name in ("MT", "GT", "RF"):
            self.assertNotIn("tie", self.devices[name])


class RefusedParameters(unittest.TestCase):

    def test_count_that_is_not_a_whole_number(self):
        request = {"cell": "t_bad", "devices": [{"name": "GT", "pcell": "via_stack",
                   "params": {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_rows": "two"}}]}
        with self.assertRaises(RuntimeError) as caught:
            run_devices(request)
        self.assertIn("parameter vn_rows=two of PCell via_stack is not a whole number", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
