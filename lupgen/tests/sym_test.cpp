#include <boost/test/unit_test.hpp>

#include "support.hpp"

using namespace lupgen;
using namespace support;

namespace {

const std::string repo = LUPGEN_REPO;

void expect_parse_error(const std::string& sym, int line, const std::string& word) {
  const std::string path = case_path(sym);
  try {
    parse_cell(path, small_template());
    BOOST_ERROR(sym << " should not parse");
  } catch (const Error& error) {
    const std::string text = error.what();
    BOOST_CHECK_MESSAGE(text.find(path + ":" + std::to_string(line) + ": ") == 0, text);
    BOOST_CHECK_MESSAGE(text.find(word) != std::string::npos, text);
  }
}

}  // namespace

BOOST_AUTO_TEST_SUITE(sym)

BOOST_AUTO_TEST_CASE(row_template) {
  const Template row = parse_template(repo + "/cells/template.sym");
  BOOST_TEST(row.site == "lup_site");
  BOOST_TEST(row.site_width == 480);
  BOOST_TEST(row.height == 10080);
  BOOST_TEST(row.straps.size() == 8u);
  BOOST_TEST(row.straps[2].net == "VEE");
  BOOST_TEST(row.straps[2].width == 2100);
  BOOST_TEST(row.straps[3].y == 10080);
  BOOST_TEST(row.straps[4].y == 1470);  // r3
  BOOST_TEST(row.straps[5].y == 7770);  // r18
  BOOST_TEST(row.straps[7].net == "VR");
  BOOST_TEST(row.straps[7].y == 2310);  // r5
  BOOST_TEST(row.straps[7].width == 1000);
  BOOST_TEST(row.straps[0].use == "ground");
  BOOST_REQUIRE(row.railvias.size() == 1u);
  BOOST_TEST(row.railvias[0].y == 9875);
  BOOST_TEST(row.railvias[0].every == 4);
  BOOST_TEST(row.railvias[0].from == 2);
  BOOST_TEST(row.railvias[0].extend == "down");
  BOOST_TEST(row.reserves.empty());
  BOOST_REQUIRE(row.tap);
  BOOST_TEST(row.tap->pitch == 600);
  BOOST_TEST(row.tap->clear == 500);
}

BOOST_AUTO_TEST_CASE(coordinate_forms) {
  const Template row = parse_template(repo + "/cells/template.sym");
  const Cell cell = parse_cell(case_path("coords.sym"), row);
  BOOST_REQUIRE(cell.straps.size() == 1u);
  const auto& p = cell.straps[0].points;
  BOOST_REQUIRE(p.size() == 4u);
  BOOST_TEST(p[0].x == 1440);  // s3
  BOOST_TEST(p[0].y == 7770);  // r18
  BOOST_TEST(p[1].x == 1200);  // c2
  BOOST_TEST(p[2].y == 4460);  // r10+0.05
  BOOST_TEST(p[3].y == 4360);  // r10-0.05
  BOOST_TEST(cell.width == 15360);
}

BOOST_AUTO_TEST_CASE(first_cell) {
  const Template row = parse_template(repo + "/cells/template.sym");
  const Cell cell = parse_cell(repo + "/cells/lup_term100/lup_term100.sym", row);
  BOOST_TEST(cell.name == "lup_term100");
  BOOST_TEST(cell.devices.size() == 4u);
  BOOST_TEST(cell.devices[0].name == "RB");
  BOOST_TEST(cell.devices[0].params.size() == 2u);
  BOOST_TEST(cell.devices[0].pins[0].second == "A_N");
  BOOST_TEST(cell.straps.size() == 4u);
  BOOST_TEST(cell.vias.size() == 5u);
  BOOST_TEST(cell.vias[3].cols == 11);
  BOOST_TEST(cell.routes.size() == 1u);
  BOOST_TEST(cell.routes[0].nets.size() == 2u);
  BOOST_TEST(cell.rings.size() == 1u);
  BOOST_TEST(cell.pins.size() == 2u);
  BOOST_TEST(cell.pins[0].direction == "input");
}

BOOST_AUTO_TEST_CASE(errors_name_file_and_line) {
  expect_parse_error("garbled.sym", 3, "3.00;1.50");
  expect_parse_error("truncated.sym", 3, "truncated");
  expect_parse_error("bad_axis.sym", 3, "y coordinate");
  expect_parse_error("bad_orient.sym", 3, "R45");
  expect_parse_error("after_end.sym", 5, "after end");
  expect_parse_error("grid_sub.sym", 3, "grid");
  expect_parse_error("route_garbled.sym", 4, "expected route NET");
  expect_parse_error("route_unknown.sym", 4, "route names net Z");
}

BOOST_AUTO_TEST_SUITE_END()
