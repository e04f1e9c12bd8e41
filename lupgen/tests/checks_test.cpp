#include <boost/test/unit_test.hpp>

#include "support.hpp"

using namespace lupgen;
using namespace support;

namespace {

Kit with(std::initializer_list<std::pair<const char*, double>> values) {
  Kit kit = small_kit();
  for (const auto& [key, value] : values) kit.rules.set(key, value);
  return kit;
}

}  // namespace

BOOST_AUTO_TEST_SUITE(checks)

// GRID
BOOST_AUTO_TEST_CASE(grid) {
  expect_pass(with({{"grid", 0.01}}), "grid.sym");
  expect_fail(with({{"grid", 0.02}}), "grid.sym", "grid");
  expect_fail(small_kit(), "grid_off.sym", "grid");
}

// MINIMUM WIDTH
BOOST_AUTO_TEST_CASE(minimum_width) {
  expect_pass(small_kit(), "width.sym");
  expect_fail(with({{"M1_a", 0.165}}), "width.sym", "M1_a");
  expect_fail(with({{"Mn_a", 0.205}}), "width.sym", "Mn_a");
  expect_fail(with({{"TM1_a", 1.645}}), "width.sym", "TM1_a");
}

// SPACING
BOOST_AUTO_TEST_CASE(plain_space) {
  expect_pass(small_kit(), "space.sym");
  expect_fail(with({{"M1_b", 0.185}}), "space.sym", "M1_b");
  expect_fail(with({{"Mn_b", 0.215}}), "space.sym", "Mn_b");
  expect_fail(with({{"TM1_b", 1.645}}), "space.sym", "TM1_b");
}

BOOST_AUTO_TEST_CASE(corner_space_is_euclidean) {
  expect_pass(small_kit(), "corner.sym");
  expect_fail(with({{"M1_b", 0.185}}), "corner.sym", "M1_b");
}

BOOST_AUTO_TEST_CASE(wide_space) {
  expect_pass(small_kit(), "wide.sym");
  expect_fail(with({{"M1_e", 0.225}}), "wide.sym", "M1_e");
  // width exactly at the threshold is not wide
  expect_pass(with({{"M1_e", 0.225}, {"M1_e_w", 0.40}}), "wide.sym");
  expect_fail(with({{"M1_e", 0.225}, {"M1_e_w", 0.395}}), "wide.sym", "M1_e");
  // a run exactly the rule's length does not count
  expect_pass(with({{"M1_e", 0.225}, {"M1_e_cr", 2.0}}), "wide.sym");
  expect_fail(with({{"M1_e", 0.225}, {"M1_e_cr", 1.995}}), "wide.sym", "M1_e");
  // the third level
  expect_pass(with({{"M1_f", 0.22}, {"M1_f_w", 0.3}, {"M1_f_cr", 1.0}}), "wide.sym");
  expect_fail(with({{"M1_f", 0.225}, {"M1_f_w", 0.3}, {"M1_f_cr", 1.0}}), "wide.sym", "M1_f");
}

BOOST_AUTO_TEST_CASE(wide_space_below_plain_space) {
  // with the wide rule under the plain one, the plain one still holds
  expect_pass(with({{"M1_e", 0.17}, {"M1_b", 0.22}}), "wide.sym");
  const Outcome outcome = build_case(with({{"M1_e", 0.17}, {"M1_b", 0.225}}), "wide.sym");
  BOOST_TEST(!outcome.passed);
  BOOST_TEST(mentions(outcome.text, "M1_b"));
  BOOST_TEST(!mentions(outcome.text, "M1_e"));
}

BOOST_AUTO_TEST_CASE(wide_space_metaln) {
  expect_pass(small_kit(), "wide_m2.sym");
  expect_fail(with({{"Mn_e", 0.245}}), "wide_m2.sym", "Mn_e");
  expect_fail(with({{"Mn_f", 0.245}, {"Mn_f_w", 0.3}, {"Mn_f_cr", 1.0}}), "wide_m2.sym", "Mn_f");
}

BOOST_AUTO_TEST_CASE(short_between_nets) {
  const Outcome outcome = build_case(small_kit(), "short.sym");
  BOOST_TEST(!outcome.passed);
  BOOST_TEST(mentions(outcome.text, "short"));
  BOOST_TEST(outcome.text.find("short.sym:3: short between nets A and B") != std::string::npos, outcome.text);
  BOOST_TEST(outcome.text.find("short.sym:4)") != std::string::npos, outcome.text);
}

BOOST_AUTO_TEST_CASE(space_between_pieces_of_one_net) {
  expect_pass(small_kit(), "twopiece.sym");
  const Outcome outcome = build_case(with({{"M1_b", 0.185}}), "twopiece.sym");
  BOOST_TEST(!outcome.passed);
  BOOST_TEST(mentions(outcome.text, "M1_b"));
  BOOST_TEST(outcome.text.find("two pieces of net N") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(space_to_device_shapes) {
  expect_pass(small_kit(), "device_space.sym");
  expect_fail(with({{"M1_b", 0.185}}), "device_space.sym", "M1_b");
  expect_pass(small_kit(), "device_own.sym");
  const Outcome outcome = build_case(with({{"M1_b", 0.185}}), "device_own.sym");
  BOOST_TEST(!outcome.passed);
  BOOST_TEST(outcome.text.find("device X1 metal") != std::string::npos, outcome.text);
}

// MINIMUM AREA
BOOST_AUTO_TEST_CASE(minimum_area) {
  expect_pass(small_kit(), "area.sym");
  expect_fail(with({{"M1_d", 0.095}}), "area.sym", "M1_d");
  expect_fail(with({{"Mn_d", 0.145}}), "area.sym", "Mn_d");
}

// CUTS
BOOST_AUTO_TEST_CASE(cut_space) {
  expect_pass(small_kit(), "cutspace.sym");
  expect_fail(with({{"V1_b", 0.225}}), "cutspace.sym", "V1_b");
  expect_fail(with({{"Vn_b", 0.225}}), "cutspace.sym", "Vn_b");
  expect_fail(with({{"V1_b1", 0.295}}), "cutspace.sym", "V1_b1");
  expect_fail(with({{"Vn_b1", 0.295}}), "cutspace.sym", "Vn_b1");
  expect_pass(small_kit(), "cutspace_top.sym");
  expect_fail(with({{"TV1_b", 0.425}}), "cutspace_top.sym", "TV1_b");
}

BOOST_AUTO_TEST_CASE(cut_size_on_grid) {
  expect_fail(with({{"V1_a", 0.185}}), "cutspace.sym", "V1_a");
  expect_fail(with({{"TV1_a", 0.415}}), "cutspace_top.sym", "TV1_a");
}

// EDGE MARGINS
BOOST_AUTO_TEST_CASE(edge_margin_plain) {
  expect_pass(small_kit(), "margin_plain.sym");
  expect_fail(with({{"M1_b", 0.185}}), "margin_plain.sym", "M1_b");
}

BOOST_AUTO_TEST_CASE(edge_margin_wide) {
  expect_pass(small_kit(), "margin_wide.sym");
  expect_fail(with({{"M1_e", 0.225}}), "margin_wide.sym", "M1_e");
  // the larger of the two rules, in both orders
  expect_pass(with({{"M1_e", 0.17}, {"M1_b", 0.22}}), "margin_wide.sym");
  expect_fail(with({{"M1_e", 0.17}, {"M1_b", 0.225}}), "margin_wide.sym", "M1_b");
  expect_fail(with({{"M1_f", 0.23}, {"M1_f_w", 0.3}}), "margin_wide.sym", "M1_f");
}

BOOST_AUTO_TEST_CASE(edge_margin_rounds_up) {
  expect_pass(small_kit(), "margin_m2.sym");
  expect_fail(with({{"Mn_b", 0.215}}), "margin_m2.sym", "Mn_b");
}

BOOST_AUTO_TEST_CASE(edge_margin_of_cuts_rings_and_devices) {
  expect_pass(small_kit(), "margin_via.sym");
  expect_fail(with({{"V1_b", 0.225}}), "margin_via.sym", "V1_b");
  expect_pass(small_kit(), "ring_edge.sym");
  expect_fail(with({{"pSD_b", 0.315}}), "ring_edge.sym", "pSD_b");
  expect_pass(small_kit(), "margin_device.sym");
  expect_fail(with({{"EXTB_b", 0.315}}), "margin_device.sym", "EXTB_b");
}

BOOST_AUTO_TEST_CASE(edge_margin_of_every_layer) {
  expect_pass(small_kit(), "margin_layers.sym");
  const Kit kit = small_kit();
  for (const char* key : {"Act_b", "Gat_b", "nSDB_b", "Sal_b", "Cnt_b", "Vn_b", "TV1_b", "Mim_b", "Mn_b", "Mn_e",
                          "TM1_b"}) {
    expect_fail(with({{key, kit.rules.value(key) + 0.01}}), "margin_layers.sym", key);
  }
}

// RING CONTACTS
BOOST_AUTO_TEST_CASE(ring_contact_space) {
  const Outcome outcome = build_case(small_kit(), "ring.sym");
  BOOST_REQUIRE_MESSAGE(outcome.passed, outcome.text);
  Length narrowest = 1000000;
  for (const auto& side : outcome.layout.ring_sides) {
    for (size_t i = 1; i < side.centres.size(); ++i) {
      narrowest = std::min(narrowest, std::abs(side.centres[i].x - side.centres[i - 1].x) +
                                          std::abs(side.centres[i].y - side.centres[i - 1].y));
    }
  }
  const double cnt_b = (narrowest - 160) / 1000.0;
  expect_pass(with({{"Cnt_b", cnt_b}}), "ring.sym");
  expect_fail(with({{"Cnt_b", cnt_b + 0.005}}), "ring.sym", "Cnt_b");
}

// the template's ring is 0.36 um of Activ and 0.26 um of Metal1 around a 0.16 um contact
BOOST_AUTO_TEST_CASE(ring_contact_enclosure) {
  expect_pass(with({{"Cnt_c", 0.10}}), "ring.sym");
  expect_fail(with({{"Cnt_c", 0.105}}), "ring.sym", "Cnt_c");
  expect_pass(with({{"M1_c", 0.05}}), "ring.sym");
  expect_fail(with({{"M1_c", 0.055}}), "ring.sym", "M1_c");
}

// RESERVED BANDS AND KEEP-OUTS
BOOST_AUTO_TEST_CASE(reserved_band) {
  expect_pass(small_kit(), "band.sym");
  const Outcome outcome = build_case(with({{"Mn_a", 0.21}}), "band.sym");
  BOOST_TEST(!outcome.passed);
  BOOST_TEST(outcome.text.find("reserved band band") != std::string::npos, outcome.text);
  BOOST_TEST(outcome.text.find("band.sym:4:") != std::string::npos, outcome.text);
}

BOOST_AUTO_TEST_CASE(keepout) {
  expect_pass(small_kit(), "keepout_touch.sym");
  const Outcome outcome = build_case(small_kit(), "keepout_hit.sym");
  BOOST_TEST(!outcome.passed);
  BOOST_TEST(outcome.text.find("keep-out") != std::string::npos, outcome.text);
  BOOST_TEST(outcome.text.find("keepout_hit.sym:4:") != std::string::npos, outcome.text);
}

// CONNECTIVITY
BOOST_AUTO_TEST_CASE(net_in_pieces) {
  expect_pass(small_kit(), "open_joined.sym");
  const Outcome outcome = build_case(small_kit(), "open.sym");
  BOOST_TEST(!outcome.passed);
  BOOST_TEST(outcome.text.find("net N is in 2 unconnected pieces: Metal1 at (1,1.4)-(2,1.6), Metal1 at "
                               "(3,1.4)-(4,1.6)") != std::string::npos,
             outcome.text);
}

BOOST_AUTO_TEST_CASE(terminal_left_alone) {
  expect_pass(small_kit(), "device_space.sym");
  const Outcome outcome = build_case(small_kit(), "terminal.sym");
  BOOST_TEST(!outcome.passed);
  BOOST_TEST(outcome.text.find("terminal.sym:4: terminal 2 of device R1") != std::string::npos, outcome.text);
}

// PINS
BOOST_AUTO_TEST_CASE(metal2_pin_holds_a_track) {
  expect_pass(small_kit(), "pin.sym");
  const Outcome outcome = build_case(with({{"Mn_a", 0.205}}), "pin.sym");
  BOOST_TEST(!outcome.passed);
  BOOST_TEST(outcome.text.find("track") != std::string::npos, outcome.text);
  BOOST_TEST(mentions(outcome.text, "Mn_a"));
}

BOOST_AUTO_TEST_SUITE_END()
