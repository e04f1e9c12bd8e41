#pragma once

#include <string>

#include "expand.hpp"
#include "kit.hpp"
#include "sym.hpp"

namespace lupgen {

std::string lef_macro(const Layout& layout, const Template& row, const Kit& kit);
std::string lef_site(const Template& row);

}  // namespace lupgen
