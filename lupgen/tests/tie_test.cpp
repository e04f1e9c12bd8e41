#include <boost/test/unit_test.hpp>
#include <set>

#include "support.hpp"

using namespace lupgen;
using namespace support;

BOOST_AUTO_TEST_SUITE(tie)

// two ties of 2.10 um sides, each side holding five contacts at 0.525 um; the shared side once
BOOST_AUTO_TEST_CASE(contacts_on_every_side_and_shared_side_once) {
  const Outcome outcome = build_case(small_kit(), "tie.sym");
  BOOST_REQUIRE_MESSAGE(outcome.passed, outcome.text);
  const auto cuts = shapes_on(outcome.layout, "Cont.drawing", Kind::cut);
  BOOST_TEST(cuts.size() == 27u);
  std::set<std::pair<Length, Length>> centres;
  for (const auto* cut : cuts) {
    BOOST_TEST(cut->net == "VSS");
    BOOST_TEST(width_of(cut->rect) == 160);
    centres.insert({left(cut->rect) + 80, bottom(cut->rect) + 80});
  }
  BOOST_TEST(centres.size() == cuts.size());
  for (const Point corner : {Point{950, 1470}, Point{950, 3570}, Point{3050, 1470}, Point{5150, 3570}}) {
    BOOST_TEST(centres.count({corner.x, corner.y}) == 1u, "no contact at " << corner.x << "," << corner.y);
  }

  BOOST_REQUIRE(outcome.layout.ring_sides.size() == 8u);
  for (const auto& side : outcome.layout.ring_sides) {
    BOOST_TEST(side.centres.size() == 5u);
    for (size_t i = 1; i < side.centres.size(); ++i) {
      const Length step = std::abs(side.centres[i].x - side.centres[i - 1].x) +
                          std::abs(side.centres[i].y - side.centres[i - 1].y);
      BOOST_TEST(step == 525);
    }
  }

  // Metal1 of the tap's width on the centre line, and the tie's Activ a terminal on the net
  const auto rings = shapes_on(outcome.layout, "Metal1.drawing", Kind::ring);
  BOOST_TEST(rings.size() == 8u);
  for (const auto* side : rings) {
    BOOST_TEST(std::min(width_of(side->rect), height_of(side->rect)) == 260);
    BOOST_TEST(side->net == "VSS");
  }
  BOOST_TEST(shapes_on(outcome.layout, "Activ.drawing", Kind::ring).empty());
  size_t ties = 0;
  for (const auto& part : outcome.layout.parts) {
    if (part.terminal != "tie") continue;
    ++ties;
    BOOST_TEST(part.net == "VSS");
    BOOST_TEST(area_of(part.region) == 2600LL * 2600 - 1600LL * 1600);
  }
  BOOST_TEST(ties == 2u);
}

BOOST_AUTO_TEST_CASE(shared_side_of_two_nets_is_a_short) {
  const Outcome outcome = build_case(small_kit(), "tie_two_nets.sym");
  BOOST_TEST(!outcome.passed);
  BOOST_TEST(outcome.text.find("short between nets VSS and SUB") != std::string::npos, outcome.text);
  BOOST_TEST(outcome.text.find("0 apart, below Cnt_b") != std::string::npos, outcome.text);
}

BOOST_AUTO_TEST_CASE(refused_on_a_device_without_tie) {
  const Outcome outcome = build_case(small_kit(), "tie_resistor.sym");
  BOOST_TEST(!outcome.passed);
  BOOST_TEST(outcome.text.find("tie_resistor.sym:6: device R1 (rppd) has no substrate tie") != std::string::npos,
             outcome.text);
}

BOOST_AUTO_TEST_CASE(refused_on_an_unknown_device) {
  const Outcome outcome = build_case(small_kit(), "tie_unknown.sym");
  BOOST_TEST(!outcome.passed);
  BOOST_TEST(outcome.text.find("tie_unknown.sym:5: tie on unknown device Q9") != std::string::npos, outcome.text);
}

BOOST_AUTO_TEST_CASE(refused_on_an_uneven_tie) {
  const Outcome outcome = build_case(small_kit(), "tie_uneven.sym");
  BOOST_TEST(!outcome.passed);
  BOOST_TEST(outcome.text.find("the substrate tie of Q3 is not one width") != std::string::npos, outcome.text);
}

BOOST_AUTO_TEST_CASE(device_json_tie_inside_its_outer_box) {
  const std::string path = temporary_folder() + "/tie_inverted.json";
  write_file(path,
             "{\"dbu_um\": 0.001, \"devices\": [{\"name\": \"Q1\", \"pcell\": \"npn13G2\", \"params\": {},"
             " \"gds_cell\": \"t_Q1\", \"bbox\": [-1500, -1500, 1500, 1500], \"terminals\": {}, \"shapes\": [],"
             " \"tie\": {\"outer\": [-800, -800, 800, 800], \"inner\": [-1300, -1300, 1300, 1300]}}]}\n");
  try {
    load_devices(path);
    BOOST_ERROR("an inverted tie was read");
  } catch (const Error& error) {
    BOOST_TEST(std::string(error.what()).find("tie inner box is not inside its outer box") != std::string::npos,
               error.what());
  }
}

BOOST_AUTO_TEST_SUITE_END()
