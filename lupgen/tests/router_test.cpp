#include <boost/test/unit_test.hpp>

#include <algorithm>
#include <set>
#include <tuple>

#include "router.hpp"
#include "support.hpp"

using namespace lupgen;
using namespace support;

namespace {

// A cell 16 sites wide of the test row holding one strap of net B.
Layout one_blockage(const Kit& kit, const std::string& layer, const Rect& rect) {
  Layout layout;
  layout.cell = "t_clearance";
  layout.width = 16 * 480;
  layout.height = 5040;
  Shape shape;
  shape.layer = layer + ".drawing";
  shape.key = kit.layers.get(shape.layer);
  shape.net = "B";
  shape.rect = rect;
  layout.shapes.push_back(shape);
  return layout;
}

// The footprint of a Metal2 wire of net A on track column, over rows 2 to 6.
struct Probe {
  Kit kit = small_kit();
  Template row = small_template();

  std::string refusal(const std::string& layer, const Rect& blockage, int route_layer, size_t track) {
    const Layout layout = one_blockage(kit, layer, blockage);
    const TrackGrid grid = track_grid(kit, row, layout);
    Clearance clearance(kit, layout);
    clearance.set_net("A");
    const Rect wire = route_layer == 1 ? grid.segment(grid.vertex(1, 2, track), grid.vertex(1, 6, track))
                                       : grid.segment(grid.vertex(0, track, 2), grid.vertex(0, track, 6));
    return clearance.refusal(route_layer, wire);
  }
};

std::vector<std::tuple<std::string, Length, Length, Length, Length>> sorted_shapes(const Layout& layout) {
  std::vector<std::tuple<std::string, Length, Length, Length, Length>> list;
  for (const auto& shape : layout.shapes) {
    list.emplace_back(shape.layer + " " + shape.net, left(shape.rect), bottom(shape.rect), right(shape.rect),
                      top(shape.rect));
  }
  std::sort(list.begin(), list.end());
  return list;
}

size_t count_on(const Layout& layout, const std::string& layer, const std::string& net) {
  size_t n = 0;
  for (const auto& shape : layout.shapes) {
    if (shape.layer == layer && shape.net == net) ++n;
  }
  return n;
}

}  // namespace

BOOST_AUTO_TEST_SUITE(router)

// TRACKS
BOOST_AUTO_TEST_CASE(track_grid_of_the_row) {
  const Kit kit = small_kit();
  const Layout layout = one_blockage(kit, "Metal2", make_rect(0, 0, 10, 10));
  const TrackGrid grid = track_grid(kit, small_template(), layout);
  BOOST_TEST(grid.xs.size() == 16u);
  BOOST_TEST(grid.xs.front() == 240);
  BOOST_TEST(grid.ys.size() == 12u);
  BOOST_TEST(grid.ys.front() == 210);
  BOOST_TEST(grid.wire[0].width == 210);  // V1_a + 2 V1_c
  BOOST_TEST(grid.wire[1].width == 200);  // Mn_a
  BOOST_TEST(grid.wire[0].pad == 290);    // V1_a + 2 V1_c1
  BOOST_TEST(grid.wire[1].pad == 300);    // 0.144 / 0.20 - 0.42, over V1_a + 2 Mn_c1
}

// SPACING AGAINST A BLOCKAGE
BOOST_AUTO_TEST_CASE(metal2_space) {
  Probe probe;
  // track 4 at x 2.16, wire 2.06 to 2.26; a 0.20 strap of B at Mn_b and one grid step nearer
  BOOST_TEST(probe.refusal("Metal2", make_rect(2470, 1000, 2670, 4000), 1, 4) == "");
  BOOST_TEST(probe.refusal("Metal2", make_rect(2465, 1000, 2665, 4000), 1, 4) == "Mn_b");
  BOOST_TEST(probe.refusal("Metal2", make_rect(1650, 1000, 1850, 4000), 1, 4) == "");
  BOOST_TEST(probe.refusal("Metal2", make_rect(1655, 1000, 1855, 4000), 1, 4) == "Mn_b");
}

BOOST_AUTO_TEST_CASE(metal2_wide_space) {
  Probe probe;
  // a 0.40 strap is wider than Mn_e_w 0.39, so Mn_e 0.24 holds beside it
  BOOST_TEST(probe.refusal("Metal2", make_rect(2500, 1000, 2900, 4000), 1, 4) == "");
  BOOST_TEST(probe.refusal("Metal2", make_rect(2495, 1000, 2895, 4000), 1, 4) == "Mn_e");
  // exactly Mn_e_w wide is not wide
  BOOST_TEST(probe.refusal("Metal2", make_rect(2495, 1000, 2885, 4000), 1, 4) == "");
}

BOOST_AUTO_TEST_CASE(metal1_space) {
  Probe probe;
  // row 6 at y 2.73, wire 2.625 to 2.835
  BOOST_TEST(probe.refusal("Metal1", make_rect(500, 3015, 5000, 3215), 0, 6) == "");
  BOOST_TEST(probe.refusal("Metal1", make_rect(500, 3010, 5000, 3210), 0, 6) == "M1_b");
  // a 0.40 strap is wider than M1_e_w 0.30, so M1_e 0.22 holds
  BOOST_TEST(probe.refusal("Metal1", make_rect(500, 3055, 5000, 3455), 0, 6) == "");
  BOOST_TEST(probe.refusal("Metal1", make_rect(500, 3050, 5000, 3450), 0, 6) == "M1_e");
}

BOOST_AUTO_TEST_CASE(same_net_is_joined_or_kept_apart) {
  const Kit kit = small_kit();
  Layout layout = one_blockage(kit, "Metal2", make_rect(2465, 1000, 2665, 4000));
  layout.shapes.front().net = "A";
  const TrackGrid grid = track_grid(kit, small_template(), layout);
  Clearance clearance(kit, layout);
  clearance.set_net("A");
  const Rect wire = grid.segment(grid.vertex(1, 2, 4), grid.vertex(1, 6, 4));
  BOOST_TEST(clearance.refusal(1, wire) == "Mn_b to its own net");
  const Rect joining = grid.segment(grid.vertex(1, 2, 5), grid.vertex(1, 6, 5));
  BOOST_TEST(clearance.refusal(1, joining) == "");
}

BOOST_AUTO_TEST_CASE(cell_edge) {
  Probe probe;
  // track 0 at x 0.24 keeps 0.14 from the edge, over half of Mn_b
  BOOST_TEST(probe.refusal("Metal2", make_rect(5000, 1000, 5200, 4000), 1, 0) == "");
}

// WHOLE CELLS
BOOST_AUTO_TEST_CASE(routes_around_another_net) {
  const Outcome outcome = build_case(small_kit(), "route_two.sym");
  BOOST_TEST_REQUIRE(outcome.passed, outcome.text);
  BOOST_TEST(count_on(outcome.layout, "Via1.drawing", "A") >= 2u);
  BOOST_TEST(count_on(outcome.layout, "Metal2.drawing", "A") >= 1u);
}

BOOST_AUTO_TEST_CASE(boxed_terminal_names_net_and_terminals) {
  const Outcome outcome = build_case(small_kit(), "route_boxed.sym");
  BOOST_TEST(!outcome.passed);
  BOOST_TEST(outcome.text.find(case_path("route_boxed.sym") + ":9: net A: no route joins") == 0, outcome.text);
  BOOST_TEST(outcome.text.find("Metal1 at (5.8,2.63)-(6.6,2.83)") != std::string::npos, outcome.text);
  BOOST_TEST(outcome.text.find("Metal1 at (2.8,2.63)-(3.4,2.83)") != std::string::npos, outcome.text);
}

// the rows of A's Metal1 wires over B
std::set<Length> detour_rows(const Layout& layout) {
  std::set<Length> rows;
  for (const auto& shape : layout.shapes) {
    if (shape.net == "A" && shape.layer == "Metal1.drawing" && left(shape.rect) >= 2400 &&
        right(shape.rect) <= 5000) {
      rows.insert((bottom(shape.rect) + top(shape.rect)) / 2);
    }
  }
  return rows;
}

BOOST_AUTO_TEST_CASE(takes_the_shorter_detour_either_way) {
  const Outcome up = build_case(small_kit(), "route_detour_up.sym");
  const Outcome down = build_case(small_kit(), "route_detour_down.sym");
  BOOST_TEST_REQUIRE(up.passed, up.text);
  BOOST_TEST_REQUIRE(down.passed, down.text);
  BOOST_TEST(detour_rows(up.layout) == std::set<Length>{2730});    // row 6
  BOOST_TEST(detour_rows(down.layout) == std::set<Length>{1890});  // row 4
}

BOOST_AUTO_TEST_CASE(statement_order_does_not_matter) {
  const Outcome ab = build_case(small_kit(), "route_order_ab.sym");
  const Outcome ba = build_case(small_kit(), "route_order_ba.sym");
  BOOST_TEST_REQUIRE(ab.passed, ab.text);
  BOOST_TEST_REQUIRE(ba.passed, ba.text);
  BOOST_TEST(count_on(ab.layout, "Via1.drawing", "A") + count_on(ab.layout, "Via1.drawing", "B") >= 2u);
  BOOST_TEST((sorted_shapes(ab.layout) == sorted_shapes(ba.layout)));
}

BOOST_AUTO_TEST_CASE(same_input_same_layout) {
  const Outcome first = build_case(small_kit(), "route_order_ab.sym");
  const Outcome second = build_case(small_kit(), "route_order_ab.sym");
  BOOST_TEST((sorted_shapes(first.layout) == sorted_shapes(second.layout)));
}

BOOST_AUTO_TEST_SUITE_END()
