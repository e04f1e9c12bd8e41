#include <boost/json.hpp>
#include <boost/test/unit_test.hpp>

#include "support.hpp"

using namespace support;

namespace {

struct Fixture {
  std::string root = test_pdk(true);
  std::string out = temporary_folder();
  std::string device_file = out + "/dev.gds";

  Fixture() { write_file(device_file, device_gds()); }

  std::string common(const std::string& kit_root, const std::string& kit = "ihp-sg13g2") const {
    return "--pdk-root '" + kit_root + "' --kit " + kit + " --template '" + case_path("template.sym") + "'";
  }

  std::string build(const std::string& sym, const std::string& kit_root,
                    const std::string& kit = "ihp-sg13g2") const {
    return "build '" + case_path(sym) + "' --devices '" + case_path("devices.json") + "' --device-gds '" +
           device_file + "' --gds '" + out + "/cell.gds' --lef '" + out + "/cell.lef' --shapes '" + out +
           "/cell.txt' " + common(kit_root, kit);
  }

  bool any_output() const {
    return exists(out + "/cell.gds") || exists(out + "/cell.lef") || exists(out + "/cell.txt");
  }
};

}  // namespace

BOOST_AUTO_TEST_SUITE(command)

BOOST_FIXTURE_TEST_CASE(build_writes_all_files, Fixture) {
  const Run run = run_lupgen(build("build_small.sym", root));
  BOOST_TEST(run.status == 0, run.err);
  BOOST_TEST(exists(out + "/cell.gds"));
  BOOST_TEST(exists(out + "/cell.lef"));
  const std::string shapes = read_file(out + "/cell.txt");
  BOOST_TEST(shapes.find("189 4 0 0 7680 5040\n") != std::string::npos);
  BOOST_TEST(read_file(out + "/cell.lef").find("MACRO t_build") != std::string::npos);
}

BOOST_FIXTURE_TEST_CASE(garbled_cell, Fixture) {
  const Run run = run_lupgen(build("garbled.sym", root));
  BOOST_TEST(run.status != 0);
  BOOST_TEST(run.err.find("lupgen: " + case_path("garbled.sym") + ":3: ") == 0, run.err);
  BOOST_TEST(!any_output());
}

BOOST_FIXTURE_TEST_CASE(truncated_cell, Fixture) {
  const Run run = run_lupgen(build("truncated.sym", root));
  BOOST_TEST(run.status != 0);
  BOOST_TEST(run.err.find("lupgen: " + case_path("truncated.sym") + ":3: ") == 0, run.err);
  BOOST_TEST(run.err.find("truncated") != std::string::npos, run.err);
  BOOST_TEST(!any_output());
}

BOOST_FIXTURE_TEST_CASE(failed_check_writes_nothing, Fixture) {
  const Run run = run_lupgen(build("short.sym", root));
  BOOST_TEST(run.status != 0);
  BOOST_TEST(run.err.find("short between nets A and B") != std::string::npos, run.err);
  BOOST_TEST(!any_output());
}

BOOST_FIXTURE_TEST_CASE(unroutable_net_writes_nothing, Fixture) {
  const Run run = run_lupgen(build("route_boxed.sym", root));
  BOOST_TEST(run.status != 0);
  BOOST_TEST(run.err.find("lupgen: " + case_path("route_boxed.sym") + ":9: net A: no route joins") == 0, run.err);
  BOOST_TEST(!any_output());
}

BOOST_FIXTURE_TEST_CASE(missing_rule_file, Fixture) {
  const std::string bare = test_pdk(false);
  const Run run = run_lupgen(build("build_small.sym", bare));
  BOOST_TEST(run.status != 0);
  BOOST_TEST(run.err.find("sg13g2_tech_default.json") != std::string::npos, run.err);
  BOOST_TEST(!any_output());
}

BOOST_FIXTURE_TEST_CASE(missing_rule_key, Fixture) {
  const Run run = run_lupgen(build("build_small.sym", test_pdk(true, "V1_b")));
  BOOST_TEST(run.status != 0);
  BOOST_TEST(mentions(run.err, "V1_b"), run.err);
  BOOST_TEST(!any_output());
}

BOOST_FIXTURE_TEST_CASE(unknown_kit, Fixture) {
  const Run run = run_lupgen(build("build_small.sym", root, "nokit"));
  BOOST_TEST(run.status != 0);
  BOOST_TEST(mentions(run.err, "nokit"), run.err);
  BOOST_TEST(!any_output());
}

BOOST_FIXTURE_TEST_CASE(no_kit_root, Fixture) {
  const Run run = run_lupgen("site -o '" + out + "/site.lef' --kit ihp-sg13g2 --template '" +
                                 case_path("template.sym") + "'",
                             false);
  BOOST_TEST(run.status != 0);
  BOOST_TEST(mentions(run.err, "PDK_ROOT"), run.err);
  BOOST_TEST(!exists(out + "/site.lef"));
}

BOOST_FIXTURE_TEST_CASE(site_lef, Fixture) {
  const Run run = run_lupgen("site -o '" + out + "/site.lef' " + common(root));
  BOOST_TEST(run.status == 0, run.err);
  const std::string text = read_file(out + "/site.lef");
  BOOST_TEST(text.find("SITE t_site\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE 0.48 BY 5.04 ;") != std::string::npos,
             text);
}

BOOST_FIXTURE_TEST_CASE(device_request, Fixture) {
  const Run run = run_lupgen("request '" + case_path("ring.sym") + "' -o '" + out + "/request.json' " + common(root));
  BOOST_TEST(run.status == 0, run.err);
  const auto request = boost::json::parse(read_file(out + "/request.json")).as_object();
  BOOST_TEST(request.at("cell").as_string() == "t_ring");
  const auto& devices = request.at("devices").as_array();
  BOOST_REQUIRE(devices.size() == 1u);
  const auto& device = devices[0].as_object();
  BOOST_TEST(device.at("name").as_string() == "R1");
  BOOST_TEST(device.at("pcell").as_string() == "rppd");
  BOOST_TEST(device.at("params").as_object().at("w").as_string() == "1u");
}

BOOST_AUTO_TEST_SUITE_END()
