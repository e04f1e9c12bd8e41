#pragma once

#include <string>
#include <vector>

#include "build.hpp"

namespace support {

std::string case_path(const std::string& name);
lupgen::Kit small_kit();  // rules.json and layers.lyp of the test cases
lupgen::Template small_template();
lupgen::DeviceSet case_devices();

struct Outcome {
  bool passed = false;
  std::string text;
  lupgen::Layout layout;
};

// Parse, expand and check one test cell against the short template.
Outcome build_case(const lupgen::Kit& kit, const std::string& sym);
lupgen::Layout expand_case(const lupgen::Kit& kit, const std::string& sym);

// Whole-word search, so that V1_b does not match V1_b1.
bool mentions(const std::string& text, const std::string& word);

void expect_pass(const lupgen::Kit& kit, const std::string& sym);
void expect_fail(const lupgen::Kit& kit, const std::string& sym, const std::string& key);

std::vector<const lupgen::Shape*> shapes_on(const lupgen::Layout& layout, const std::string& layer,
                                            lupgen::Kind kind);

// FILES AND COMMANDS
std::string temporary_folder();
bool exists(const std::string& path);
void write_file(const std::string& path, const std::string& content);
std::string read_file(const std::string& path);
std::string minimal_gds();
std::string device_gds();  // one structure t_R1 holding a single boundary

// A kit tree of the small test rules under a new root; returns the root.
std::string test_pdk(bool with_rules, const std::string& drop_key = "");

struct Run {
  int status = 0;
  std::string err;
};
Run run_lupgen(const std::string& arguments, bool keep_pdk_root = true);

}  // namespace support
