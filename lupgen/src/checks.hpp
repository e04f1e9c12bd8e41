#pragma once

#include "devices.hpp"
#include "expand.hpp"
#include "kit.hpp"
#include "sym.hpp"

namespace lupgen {

// Throws one Error holding every violation found, each naming its statement and rule key.
void check_layout(const Kit& kit, const Template& row, const Cell& cell, const Layout& layout);

}  // namespace lupgen
