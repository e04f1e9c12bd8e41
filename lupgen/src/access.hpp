#pragma once

#include <string>
#include <vector>

#include "expand.hpp"
#include "kit.hpp"
#include "sym.hpp"

namespace lupgen {

// Where the block router can drop a Via2 onto a signal pin: a Metal2 track crossing a Metal3
// track inside the pin, with the cut and both pads clear of the cell's other Metal2, all of its
// Metal3 and its Via2 cuts.
struct PinAccess {
  std::string net;
  std::string metal;
  Rect rect;
  std::vector<Point> points;  // by x, then y
  Origin origin;
};

constexpr size_t access_points_needed = 2;

std::vector<PinAccess> pin_access(const Kit& kit, const Template& row, const Layout& layout);
std::string access_report(const std::string& cell, const std::vector<PinAccess>& pins);

}  // namespace lupgen
