#include <boost/test/unit_test.hpp>
#include <cstdlib>

#include "support.hpp"

using namespace lupgen;
using namespace support;

namespace {

bool names(const Error& error, const std::string& word) { return mentions(error.what(), word); }

}  // namespace

BOOST_AUTO_TEST_SUITE(rules)

BOOST_AUTO_TEST_CASE(lengths_and_areas_in_nm) {
  const Kit kit = small_kit();
  BOOST_TEST(kit.rules.length("M1_b") == 180);
  BOOST_TEST(kit.rules.length("TV1_d") == 420);
  BOOST_TEST(kit.rules.area("Mn_d") == 144000);
  BOOST_TEST(kit.rules.count("V1_b1_nr") == 3);
  BOOST_TEST(kit.grid() == 5);
  BOOST_TEST((kit.layers.get("Metal2.text") == LayerKey{10, 25}));
  BOOST_TEST((kit.layers.get("prBoundary.boundary") == LayerKey{189, 4}));
}

BOOST_AUTO_TEST_CASE(decimal_parsing) {
  BOOST_TEST(*parse_um("1.44") == 1440);
  BOOST_TEST(*parse_um("-0.31") == -310);
  BOOST_TEST(*parse_um(".5") == 500);
  BOOST_TEST(*parse_um("10") == 10000);
  BOOST_TEST(*parse_um("1.0050") == 1005);
  BOOST_TEST(!parse_um("1.4.4"));
  BOOST_TEST(!parse_um("wide"));
  BOOST_CHECK_EXCEPTION(parse_um("1.0025"), Error, [](const Error& e) { return names(e, "grid"); });
  BOOST_TEST(format_um(1440) == "1.44");
  BOOST_TEST(format_um(-105) == "-0.105");
  BOOST_TEST(format_um(15360) == "15.36");
  BOOST_TEST(format_um2(144000) == "0.144");
}

BOOST_AUTO_TEST_CASE(missing_key_is_named) {
  const std::string root = test_pdk(true, "V1_b");
  BOOST_CHECK_EXCEPTION(load_kit(root, "ihp-sg13g2"), Error,
                        [](const Error& e) { return names(e, "V1_b") && mentions(e.what(), "sg13g2_tech_default.json"); });
}

BOOST_AUTO_TEST_CASE(second_file_fills_missing_key) {
  const std::string root = test_pdk(true, "Mn_c1");
  const std::string pycell = root + "/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib";
  BOOST_REQUIRE(std::system(("mkdir -p '" + pycell + "'").c_str()) == 0);
  write_file(pycell + "/sg13g2_tech.json", "{\"techParams\": {\"Mn_c1\": 0.06, \"M1_b\": 9.0}}\n");
  const Kit kit = load_kit(root, "ihp-sg13g2");
  BOOST_TEST(kit.rules.length("Mn_c1") == 60);
  BOOST_TEST(kit.rules.length("M1_b") == 180);
}

BOOST_AUTO_TEST_CASE(missing_rule_file_is_named) {
  const std::string root = test_pdk(false);
  BOOST_CHECK_EXCEPTION(load_kit(root, "ihp-sg13g2"), Error,
                        [](const Error& e) { return mentions(e.what(), "sg13g2_tech_default.json"); });
}

BOOST_AUTO_TEST_CASE(missing_layer_file_is_named) {
  const std::string root = test_pdk(true);
  std::remove((root + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp").c_str());
  BOOST_CHECK_EXCEPTION(load_kit(root, "ihp-sg13g2"), Error,
                        [](const Error& e) { return mentions(e.what(), "sg13g2.lyp"); });
}

BOOST_AUTO_TEST_CASE(missing_layer_name_is_named) {
  const std::string root = test_pdk(true);
  const std::string lyp = root + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp";
  std::string text = read_file(lyp);
  const auto at = text.find("Via3.drawing");
  BOOST_REQUIRE(at != std::string::npos);
  text.replace(at, 12, "Via9.drawing");
  write_file(lyp, text);
  BOOST_CHECK_EXCEPTION(load_kit(root, "ihp-sg13g2"), Error,
                        [](const Error& e) { return mentions(e.what(), "Via3.drawing"); });
}

BOOST_AUTO_TEST_CASE(unknown_kit_is_named) {
  const std::string root = test_pdk(true);
  BOOST_CHECK_EXCEPTION(load_kit(root, "nokit"), Error, [](const Error& e) { return names(e, "nokit"); });
  BOOST_CHECK_EXCEPTION(load_kit("", "ihp-sg13g2"), Error, [](const Error& e) { return names(e, "PDK_ROOT"); });
}

// The kit's DRC JSON has no Mn_c1; it must come from the PyCell JSON beside it.
BOOST_AUTO_TEST_CASE(installed_kit_loads) {
  const char* root = std::getenv("PDK_ROOT");
  BOOST_REQUIRE_MESSAGE(root, "PDK_ROOT is not set");
  const Kit kit = load_kit(root, "ihp-sg13g2");
  BOOST_TEST(kit.rules.length("Mn_c1") == 50);
  BOOST_TEST(kit.rules.length("TM1_a") == 1640);
  BOOST_TEST((kit.layers.get("TopVia1.drawing") == LayerKey{125, 0}));
}

BOOST_AUTO_TEST_SUITE_END()
