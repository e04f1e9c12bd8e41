#pragma once

#include <string>
#include <vector>

#include "route_grid.hpp"

namespace lupgen {

// One separate piece of a net before routing, through every metal and cut of the cell.
struct Terminal {
  Region metal[route_layers];  // its Metal1 and Metal2
  Rect extents;
  std::string what;  // "device RH terminal 2" or "Metal2 at (x1,y1)-(x2,y2)"
};

std::vector<Terminal> terminals_of(const Kit& kit, const Layout& layout, const std::string& net);

// Joins the pieces of every net named by a route statement with wires on the template's Metal1
// and Metal2 tracks, and adds them to the layout. Throws, naming the net and the terminals left
// apart, when a net cannot be joined within the rip-up rounds.
void route_nets(const Kit& kit, const Template& row, const Cell& cell, Layout& layout);

}  // namespace lupgen
