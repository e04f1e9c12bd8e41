#pragma once

#include <string>
#include <utility>
#include <vector>

#include "access.hpp"
#include "checks.hpp"
#include "devices.hpp"
#include "expand.hpp"
#include "gds.hpp"
#include "kit.hpp"
#include "lef.hpp"
#include "sym.hpp"

namespace lupgen {

// Files are staged in memory and written only when every one of them is ready.
class OutputSet {
 public:
  void add(const std::string& path, std::string content);
  void commit() const;  // temporary names first, then renamed together

 private:
  std::vector<std::pair<std::string, std::string>> files;
};

std::string request_json(const Cell& cell);
// Seconds spent in each step of build_layout, for the benchmark.
struct StepTimes {
  double expand = 0;
  double route = 0;
  double check = 0;
};

Layout build_layout(const Kit& kit, const Template& row, const Cell& cell, const DeviceSet& devices,
                    StepTimes* times = nullptr);
std::string shapes_text(const std::vector<GdsRect>& rects);

}  // namespace lupgen
