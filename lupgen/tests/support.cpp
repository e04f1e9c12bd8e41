#include "support.hpp"

#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <boost/test/unit_test.hpp>
#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "gds.hpp"

using namespace lupgen;

namespace support {

std::string case_path(const std::string& name) { return std::string(LUPGEN_CASES) + "/" + name; }

Kit small_kit() { return load_kit_files(case_path("rules.json"), case_path("layers.lyp")); }

Template small_template() { return parse_template(case_path("template.sym")); }

DeviceSet case_devices() { return load_devices(case_path("devices.json")); }

Outcome build_case(const Kit& kit, const std::string& sym) {
  Outcome outcome;
  try {
    const Template row = small_template();
    const Cell cell = parse_cell(case_path(sym), row);
    outcome.layout = build_layout(kit, row, cell, case_devices());
    outcome.passed = true;
  } catch (const Error& error) {
    outcome.text = error.what();
  }
  return outcome;
}

Layout expand_case(const Kit& kit, const std::string& sym) {
  const Template row = small_template();
  const Cell cell = parse_cell(case_path(sym), row);
  return expand(kit, row, cell, case_devices());
}

bool mentions(const std::string& text, const std::string& word) {
  const std::regex pattern("(^|[^A-Za-z0-9_])" + word + "([^A-Za-z0-9_]|$)");
  return std::regex_search(text, pattern);
}

void expect_pass(const Kit& kit, const std::string& sym) {
  const Outcome outcome = build_case(kit, sym);
  BOOST_CHECK_MESSAGE(outcome.passed, sym << " should pass but gave:\n" << outcome.text);
}

void expect_fail(const Kit& kit, const std::string& sym, const std::string& key) {
  const Outcome outcome = build_case(kit, sym);
  BOOST_TEST_MESSAGE(sym << " on " << key << ":\n" << outcome.text);
  BOOST_CHECK_MESSAGE(!outcome.passed, sym << " should fail on " << key);
  BOOST_CHECK_MESSAGE(mentions(outcome.text, key), sym << " should name " << key << " but gave:\n"
                                                       << outcome.text);
  BOOST_CHECK_MESSAGE(outcome.text.find(case_path(sym) + ":") != std::string::npos ||
                          outcome.text.find(case_path("template.sym") + ":") != std::string::npos,
                      sym << " should name its file and line but gave:\n" << outcome.text);
}

std::vector<const Shape*> shapes_on(const Layout& layout, const std::string& layer, Kind kind) {
  std::vector<const Shape*> list;
  for (const auto& shape : layout.shapes) {
    if (shape.layer == layer && shape.kind == kind) list.push_back(&shape);
  }
  return list;
}

// FILES AND COMMANDS
namespace {

std::vector<std::string>& scratch() {
  static std::vector<std::string> folders;
  return folders;
}

struct ScratchCleaner {
  ~ScratchCleaner() {
    for (const auto& folder : scratch()) {
      std::error_code ignored;
      std::filesystem::remove_all(folder, ignored);
    }
  }
};

}  // namespace

BOOST_TEST_GLOBAL_FIXTURE(ScratchCleaner);

std::string temporary_folder() {
  std::string pattern = (std::filesystem::temp_directory_path() / "lupgen_test_XXXXXX").string();
  if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a temporary folder");
  scratch().push_back(pattern);
  return pattern;
}

bool exists(const std::string& path) {
  struct stat info {};
  return stat(path.c_str(), &info) == 0;
}

void write_file(const std::string& path, const std::string& content) {
  std::ofstream output(path, std::ios::binary);
  output << content;
  if (!output) throw std::runtime_error("cannot write " + path);
}

std::string read_file(const std::string& path) {
  std::ifstream input(path, std::ios::binary);
  std::stringstream buffer;
  buffer << input.rdbuf();
  return buffer.str();
}

namespace {

std::string record(unsigned char type, unsigned char data, const std::string& payload) {
  std::string bytes;
  const size_t length = payload.size() + 4;
  bytes += static_cast<char>(length >> 8);
  bytes += static_cast<char>(length & 0xFF);
  bytes += static_cast<char>(type);
  bytes += static_cast<char>(data);
  return bytes + payload;
}

}  // namespace

std::string minimal_gds() {
  std::string stamp(24, '\0');
  std::string units;
  for (double value : {0.001, 1e-9}) {
    auto encoded = encode_real8(value);
    units.append(reinterpret_cast<const char*>(encoded.data()), 8);
  }
  return record(0x00, 0x02, std::string("\x02\x58", 2)) + record(0x01, 0x02, stamp) +
         record(0x02, 0x06, "devs") + record(0x03, 0x05, units) + record(0x04, 0x00, "");
}

std::string device_gds() {
  std::string bytes = minimal_gds();
  const std::string end_lib = bytes.substr(bytes.size() - 4);
  bytes.resize(bytes.size() - 4);
  std::string xy;
  for (int v : {0, 0, 100, 0, 100, 100, 0, 100, 0, 0}) {
    const auto u = static_cast<uint32_t>(v);
    for (int shift = 24; shift >= 0; shift -= 8) xy += static_cast<char>((u >> shift) & 0xFF);
  }
  bytes += record(0x05, 0x02, std::string(24, '\0')) + record(0x06, 0x06, "t_R1") + record(0x08, 0x00, "") +
           record(0x0D, 0x02, std::string("\0\x08", 2)) + record(0x0E, 0x02, std::string("\0\0", 2)) +
           record(0x10, 0x03, xy) + record(0x11, 0x00, "") + record(0x07, 0x00, "");
  return bytes + end_lib;
}

std::string test_pdk(bool with_rules, const std::string& drop_key) {
  const std::string root = temporary_folder();
  const std::string tech = root + "/ihp-sg13g2/libs.tech/klayout/tech";
  const std::string command = "mkdir -p '" + tech + "/drc/rule_decks'";
  if (std::system(command.c_str()) != 0) throw std::runtime_error("cannot make " + tech);
  write_file(tech + "/sg13g2.lyp", read_file(case_path("layers.lyp")));
  if (with_rules) {
    std::string rules = read_file(case_path("rules.json"));
    if (!drop_key.empty()) {
      rules = std::regex_replace(rules, std::regex("\\s*\"" + drop_key + "\": [0-9.]+,"), "");
    }
    write_file(tech + "/drc/rule_decks/sg13g2_tech_default.json", rules);
  }
  return root;
}

Run run_lupgen(const std::string& arguments, bool keep_pdk_root) {
  const std::string folder = temporary_folder();
  const std::string err = folder + "/stderr.txt";
  const std::string command = std::string(keep_pdk_root ? "" : "env -u PDK_ROOT ") + "'" + LUPGEN_BINARY +
                              "' " + arguments + " 2> '" + err + "' > /dev/null";
  const int raw = std::system(command.c_str());
  Run run;
  run.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  run.err = read_file(err);
  std::remove(err.c_str());
  rmdir(folder.c_str());
  return run;
}

}  // namespace support
