#include "stack.hpp"

#include <algorithm>
#include <stdexcept>

namespace lupgen {

namespace {

const std::vector<std::string> conductors = {"Activ",  "Metal1", "Metal2",   "Metal3",
                                             "Metal4", "Metal5", "TopMetal1"};
const std::vector<std::string> cuts = {"Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1"};

SpaceLevel plain(const Rules& rules, const std::string& key) {
  SpaceLevel level;
  level.key = key;
  level.space = rules.length(key);
  return level;
}

SpaceLevel wide(const Rules& rules, const std::string& key) {
  SpaceLevel level = plain(rules, key);
  level.width_key = key + "_w";
  level.width = rules.length(key + "_w");
  level.run = rules.length(key + "_cr");
  return level;
}

}  // namespace

const std::string& conductor_name(int conductor) { return conductors.at(conductor); }

const std::string& cut_name(int cut) { return cuts.at(cut); }

int conductor_index(const std::string& name) {
  auto found = std::find(conductors.begin(), conductors.end(), name);
  return found == conductors.end() ? -1 : static_cast<int>(found - conductors.begin());
}

int cut_index(const std::string& name) {
  auto found = std::find(cuts.begin(), cuts.end(), name);
  return found == cuts.end() ? -1 : static_cast<int>(found - cuts.begin());
}

bool is_metal(int conductor) { return conductor >= 1 && conductor <= top_conductor; }

bool horizontal(int conductor) { return conductor % 2 == 1; }

std::string width_key(int conductor) {
  if (conductor == 1) return "M1_a";
  if (conductor == top_conductor) return "TM1_a";
  return "Mn_a";
}

std::string area_key(int conductor) {
  if (conductor == 1) return "M1_d";
  if (conductor == top_conductor) return "";
  return "Mn_d";
}

std::vector<SpaceLevel> space_levels(const Rules& rules, int conductor) {
  if (conductor == 1) return {plain(rules, "M1_b"), wide(rules, "M1_e"), wide(rules, "M1_f")};
  if (conductor == top_conductor) return {plain(rules, "TM1_b")};
  return {plain(rules, "Mn_b"), wide(rules, "Mn_e"), wide(rules, "Mn_f")};
}

std::vector<SpaceLevel> margin_levels(const Rules& rules, const std::string& layer_name) {
  static const std::vector<std::pair<std::string, std::string>> single = {
      {"Activ.drawing", "Act_b"},    {"GatPoly.drawing", "Gat_b"}, {"pSD.drawing", "pSD_b"},
      {"nSD.block", "nSDB_b"},       {"EXTBlock.drawing", "EXTB_b"},
      {"SalBlock.drawing", "Sal_b"}, {"Cont.drawing", "Cnt_b"},    {"Via1.drawing", "V1_b"},
      {"Via2.drawing", "Vn_b"},      {"Via3.drawing", "Vn_b"},     {"Via4.drawing", "Vn_b"},
      {"TopVia1.drawing", "TV1_b"},  {"MIM.drawing", "Mim_b"}};
  for (const auto& [name, key] : single) {
    if (name == layer_name) return {plain(rules, key)};
  }
  const auto dot = layer_name.find('.');
  if (dot != std::string::npos && layer_name.substr(dot) == ".drawing") {
    int conductor = conductor_index(layer_name.substr(0, dot));
    if (is_metal(conductor)) return space_levels(rules, conductor);
  }
  return {};
}

CutRule cut_rule(int cut) {
  if (cut == 0) return {"Cnt_a", "Cnt_b", "", ""};
  if (cut == 1) return {"V1_a", "V1_b", "V1_b1", "V1_b1_nr"};
  if (cut == 5) return {"TV1_a", "TV1_b", "", ""};
  return {"Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"};
}

namespace {

Enclosure pair(const Rules& rules, const std::string& side_key, const std::string& end_key) {
  Enclosure enclosure;
  enclosure.side_key = side_key;
  enclosure.end_key = end_key;
  enclosure.side = rules.length(side_key);
  enclosure.end = std::max(enclosure.side, rules.length(end_key));
  return enclosure;
}

}  // namespace

Enclosure enclosure_below(const Rules& rules, int cut) {
  if (cut == 1) return pair(rules, "V1_c", "V1_c1");
  if (cut == 5) return pair(rules, "TV1_c", "TV1_c");
  if (cut >= 2 && cut <= 4) return pair(rules, "Vn_c", "Vn_c1");
  throw std::logic_error("no pad rule below " + cut_name(cut));
}

Enclosure enclosure_above(const Rules& rules, int cut) {
  if (cut == 5) return pair(rules, "TV1_d", "TV1_d");
  if (cut >= 1 && cut <= 4) return pair(rules, "Mn_c", "Mn_c1");
  throw std::logic_error("no pad rule above " + cut_name(cut));
}

const std::vector<std::string>& required_layer_names() {
  static const std::vector<std::string> names = [] {
    std::vector<std::string> list = {"prBoundary.boundary", "Activ.drawing", "pSD.drawing",
                                     "Cont.drawing"};
    for (int c = 1; c < conductor_count; ++c) {
      for (const char* purpose : {".drawing", ".pin", ".text"}) {
        list.push_back(conductors[c] + purpose);
      }
    }
    for (int k = 1; k < cut_count; ++k) list.push_back(cuts[k] + ".drawing");
    return list;
  }();
  return names;
}

}  // namespace lupgen
