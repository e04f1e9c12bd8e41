#pragma once

#include <string>
#include <vector>

#include "rules.hpp"

namespace lupgen {

// Conductors 0 Activ, 1 Metal1 .. 6 TopMetal1; cut k joins conductors k and k+1
// (0 Cont, 1 Via1 .. 4 Via4, 5 TopVia1).
constexpr int conductor_count = 7;
constexpr int cut_count = 6;
constexpr int top_conductor = 6;

const std::string& conductor_name(int conductor);
const std::string& cut_name(int cut);
int conductor_index(const std::string& name);  // -1 when not a conductor
int cut_index(const std::string& name);        // -1 when not a cut
bool is_metal(int conductor);                  // Metal1 .. TopMetal1
bool horizontal(int conductor);                // preferred direction

std::string width_key(int conductor);
std::string area_key(int conductor);  // "" where the kit has no area rule

struct SpaceLevel {
  std::string key;
  Length space = 0;
  std::string width_key;  // "" for the plain rule
  Length width = 0;       // applies to shapes wider than this
  Length run = 0;         // and a parallel run longer than this
};

std::vector<SpaceLevel> space_levels(const Rules& rules, int conductor);

// Space rules for the edge margin of a layer by its .lyp name; empty when unchecked.
std::vector<SpaceLevel> margin_levels(const Rules& rules, const std::string& layer_name);

struct CutRule {
  std::string size_key;
  std::string space_key;
  std::string array_space_key;  // "" where the kit has none
  std::string array_count_key;
};

CutRule cut_rule(int cut);

struct Enclosure {
  Length side = 0;
  Length end = 0;  // end-cap value, already at least side
  std::string side_key;
  std::string end_key;
};

Enclosure enclosure_below(const Rules& rules, int cut);  // by the metal under the cut
Enclosure enclosure_above(const Rules& rules, int cut);  // by the metal over the cut

const std::vector<std::string>& required_layer_names();

}  // namespace lupgen
