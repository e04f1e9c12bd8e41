#include <boost/test/unit_test.hpp>

#include <map>

#include "access.hpp"
#include "support.hpp"

using namespace lupgen;
using namespace support;

BOOST_AUTO_TEST_SUITE(access_points)

BOOST_AUTO_TEST_CASE(counts_per_pin) {
  const Kit kit = small_kit();
  const Outcome outcome = build_case(kit, "access.sym");
  BOOST_TEST_REQUIRE(outcome.passed, outcome.text);
  const auto pins = pin_access(kit, small_template(), outcome.layout);
  std::map<std::string, size_t> count;
  for (const auto& pin : pins) count[pin.net] = pin.points.size();
  BOOST_TEST(pins.size() == 3u);
  BOOST_TEST(count["P2"] == 2u);  // tracks 3 and 4 on row 4
  BOOST_TEST(count["P1"] == 1u);  // track 6 only
  BOOST_TEST(count["PS"] == 0u);  // tracks 10 and 11 under X on row 8
}

BOOST_AUTO_TEST_CASE(report_lines) {
  const Kit kit = small_kit();
  const Outcome outcome = build_case(kit, "access.sym");
  BOOST_TEST_REQUIRE(outcome.passed, outcome.text);
  const std::string text = access_report("t_access", pin_access(kit, small_template(), outcome.layout));
  BOOST_TEST(text.find("# pin access of t_access:") == 0, text);
  BOOST_TEST(text.find("\npin P2 1.580 1.790 2.300 2.000 points 2 1.680,1.890 2.160,1.890\n") != std::string::npos,
             text);
  BOOST_TEST(text.find("\npin PS 4.900 3.470 5.620 3.680 points 0\n") != std::string::npos, text);
}

BOOST_AUTO_TEST_CASE(template_straps_are_not_pins) {
  const Kit kit = small_kit();
  const Outcome outcome = build_case(kit, "route_two.sym");
  BOOST_TEST_REQUIRE(outcome.passed, outcome.text);
  BOOST_TEST(pin_access(kit, small_template(), outcome.layout).empty());
}

BOOST_AUTO_TEST_SUITE_END()
