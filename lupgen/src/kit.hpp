#pragma once

#include <string>

#include "layers.hpp"
#include "rules.hpp"

namespace lupgen {

struct Kit {
  Rules rules;
  LayerTable layers;

  Length grid() const { return rules.grid(); }
};

// Under $PDK_ROOT/KIT/libs.tech/klayout: tech/drc/rule_decks/NAME_tech_default.json,
// tech/NAME.lyp and, where present, python/NAME_pycell_lib/NAME_tech.json for the rule keys
// the DRC JSON lacks. NAME is KIT without its vendor prefix (ihp-sg13g2 -> sg13g2).
Kit load_kit(const std::string& pdk_root, const std::string& kit);
Kit load_kit_files(const std::string& rules_path, const std::string& layers_path,
                   const std::string& fallback_rules = "");

}  // namespace lupgen
