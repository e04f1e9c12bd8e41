#include <boost/test/unit_test.hpp>

#include <sstream>

#include "support.hpp"

using namespace lupgen;
using namespace support;

namespace {

void expect_refused(const std::string& sym, int line, const std::string& words) {
  const Outcome outcome = build_case(small_kit(), sym);
  BOOST_TEST(!outcome.passed, sym << " should be refused");
  BOOST_TEST(outcome.text.find(case_path(sym) + ":" + std::to_string(line) + ": ") == 0, outcome.text);
  BOOST_TEST(outcome.text.find(words) != std::string::npos, outcome.text);
}

// A cell of the test row written to a scratch file, with the given statements.
Outcome build_text(const std::string& body) {
  const std::string path = temporary_folder() + "/t_many.sym";
  write_file(path, "cell t_many\nwidth 16\n" + body + "end\n");
  Outcome outcome;
  try {
    const Template row = small_template();
    const Cell cell = parse_cell(path, row);
    outcome.layout = build_layout(small_kit(), row, cell, case_devices());
    outcome.passed = true;
  } catch (const Error& error) {
    outcome.text = error.what();
  }
  return outcome;
}

}  // namespace

BOOST_AUTO_TEST_SUITE(bounds)

// EXTENTS
BOOST_AUTO_TEST_CASE(huge_array) { expect_refused("array_huge.sym", 3, "crosses the top edge of the cell at 5.04"); }

BOOST_AUTO_TEST_CASE(array_at_the_top) {
  expect_pass(small_kit(), "array_fits.sym");
  expect_refused("array_over.sym", 4, "crosses the top edge");
}

BOOST_AUTO_TEST_CASE(strap_at_the_right) {
  expect_pass(small_kit(), "strap_inside.sym");
  expect_refused("strap_past.sym", 4, "crosses the right edge of the cell at 7.68");
}

BOOST_AUTO_TEST_CASE(array_pitch_under_the_cut_space) { expect_refused("array_pitch.sym", 3, "below V1_b 0.22"); }

BOOST_AUTO_TEST_CASE(cell_width) {
  try {
    parse_cell(case_path("width_over.sym"), small_template());
    BOOST_ERROR("width_over.sym should not parse");
  } catch (const Error& error) {
    BOOST_TEST(std::string(error.what()).find(case_path("width_over.sym") + ":2: width 10001 is over 10000") == 0,
               error.what());
  }
}

// COUNTS
BOOST_AUTO_TEST_CASE(more_cuts_than_fit) {
  // (7.68 + 0.22) / 0.41 = 19 columns by (5.04 + 0.22) / 0.41 = 12 rows
  std::ostringstream body;
  for (int i = 0; i < 229; ++i) body << "via A Metal1 Metal2 2.00,2.00\n";
  const Outcome over = build_text(body.str());
  BOOST_TEST(!over.passed);
  BOOST_TEST(over.text.find("229 Via1 cuts are more than the 228 that fit") != std::string::npos, over.text);
  std::ostringstream fewer;
  for (int i = 0; i < 228; ++i) fewer << "via A Metal1 Metal2 2.00,2.00\n";
  const Outcome under = build_text(fewer.str());
  BOOST_TEST(under.text.find("that fit") == std::string::npos, under.text);
}

BOOST_AUTO_TEST_CASE(more_pieces_than_fit) {
  // (7.68 + 0.18) / 0.34 = 23 by (5.04 + 0.18) / 0.34 = 15, so 345 pieces of Metal1, the two rails among them
  auto squares = [](int count) {
    std::ostringstream body;
    for (int n = 0; n < count; ++n) {
      const double x = 0.3 + 0.2 * (n / 23);
      const double y = 0.5 + 0.2 * (n % 23);
      body << "strap N" << n << " Metal1 0.16 " << x << "," << y << " " << x + 0.16 << "," << y << "\n";
    }
    return body.str();
  };
  const Outcome over = build_text(squares(344));
  BOOST_TEST(!over.passed);
  BOOST_TEST(over.text.find("346 pieces of Metal1 are more than the 345 that fit") != std::string::npos, over.text);
  const Outcome under = build_text(squares(343));
  BOOST_TEST(!under.passed);  // they are far too close, but that is for the spacing check to say
  BOOST_TEST(under.text.find("that fit") == std::string::npos);
  BOOST_TEST(under.text.find("M1_b") != std::string::npos);
}

BOOST_AUTO_TEST_SUITE_END()
