#include <boost/test/unit_test.hpp>

#include "support.hpp"

using namespace lupgen;
using namespace support;

namespace {

const std::string row_template = std::string(LUPGEN_REPO) + "/cells/template.sym";

Outcome build_on(const Kit& kit, const std::string& template_path, const std::string& sym) {
  Outcome outcome;
  try {
    const Template row = parse_template(template_path);
    const Cell cell = parse_cell(case_path(sym), row);
    outcome.layout = build_layout(kit, row, cell, load_devices(case_path("no_devices.json")));
    outcome.passed = true;
  } catch (const Error& error) {
    outcome.text = error.what();
  }
  return outcome;
}

Kit with_area(double least) {
  Kit kit = small_kit();
  kit.rules.set("Mn_d", least);
  return kit;
}

}  // namespace

BOOST_AUTO_TEST_SUITE(checks)

// FILLERS
// One site of a 0.20 um strap holds 0.096 um2, and 0.192 um2 with the site beside it.
BOOST_AUTO_TEST_CASE(narrow_strap_area_with_its_neighbour) {
  BOOST_TEST(build_on(small_kit(), row_template, "fill_1.sym").passed);
  BOOST_TEST(build_on(with_area(0.19), row_template, "fill_1.sym").passed);
  const Outcome outcome = build_on(with_area(0.195), row_template, "fill_1.sym");
  BOOST_TEST(!outcome.passed);
  BOOST_TEST(outcome.text.find("has area 0.096 um2, 0.192 um2 with one site of its neighbour, below Mn_d") !=
                 std::string::npos,
             outcome.text);
  BOOST_TEST(build_on(with_area(0.195), row_template, "fill_2.sym").passed);
}

BOOST_AUTO_TEST_CASE(rail_and_strap_apart_where_no_rail_via_fits) {
  BOOST_TEST(build_on(small_kit(), row_template, "fill_1.sym").passed);
  BOOST_TEST(build_on(small_kit(), row_template, "fill_2.sym").passed);
  const Outcome wide = build_on(small_kit(), row_template, "fill_4.sym");
  BOOST_REQUIRE_MESSAGE(wide.passed, wide.text);
  BOOST_TEST(shapes_on(wide.layout, "Via1.drawing", Kind::cut).size() == 1u);

  // a piece that holds no strap is still an open
  const Outcome open = build_on(small_kit(), row_template, "fill_open.sym");
  BOOST_TEST(!open.passed);
  BOOST_TEST(open.text.find("net VCC is in 2 unconnected pieces") != std::string::npos, open.text);
}

BOOST_AUTO_TEST_CASE(strap_with_no_rail_via_statement) {
  for (const char* sym : {"fill_1.sym", "fill_4.sym"}) {
    const Outcome outcome = build_on(small_kit(), case_path("fill_template.sym"), sym);
    BOOST_TEST(!outcome.passed);
    BOOST_TEST(outcome.text.find("net VSS is in 2 unconnected pieces") != std::string::npos, outcome.text);
    BOOST_TEST(outcome.text.find("net VCC") == std::string::npos, outcome.text);
  }
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_SUITE(command)

// devices.py writes an empty device list and a GDS with no structure for a cell without devices
BOOST_AUTO_TEST_CASE(build_without_devices) {
  const std::string root = test_pdk(true);
  const std::string out = temporary_folder();
  write_file(out + "/dev.gds", minimal_gds());
  const Run run = run_lupgen("build '" + case_path("fill_4.sym") + "' --devices '" + case_path("no_devices.json") +
                             "' --device-gds '" + out + "/dev.gds' --gds '" + out + "/cell.gds' --lef '" + out +
                             "/cell.lef' --pdk-root '" + root + "' --template '" + row_template + "'");
  BOOST_TEST(run.status == 0, run.err);
  BOOST_TEST(exists(out + "/cell.gds"));
  const std::string lef = read_file(out + "/cell.lef");
  BOOST_TEST(lef.find("MACRO t_fill_4") != std::string::npos, lef);
  BOOST_TEST(lef.find("SIZE 1.92 BY 10.08 ;") != std::string::npos, lef);
}

BOOST_AUTO_TEST_SUITE_END()
