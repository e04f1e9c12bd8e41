#include "layers.hpp"

#include <fstream>
#include <regex>
#include <sstream>

#include "error.hpp"

namespace lupgen {

LayerTable LayerTable::load(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw Error(path + ": cannot read the layer file");
  std::stringstream buffer;
  buffer << input.rdbuf();
  const std::string text = buffer.str();

  LayerTable table;
  table.path = path;
  static const std::regex entry(
      R"(<name>\s*([^<\s]+)\s*</name>\s*<source>\s*(\d+)/(\d+)[^<]*</source>)");
  for (auto it = std::sregex_iterator(text.begin(), text.end(), entry);
       it != std::sregex_iterator(); ++it) {
    const auto& match = *it;
    table.add(match[1].str(), LayerKey{std::stoi(match[2].str()), std::stoi(match[3].str())});
  }
  if (table.keys.empty()) throw Error(path + ": no layers found");
  return table;
}

void LayerTable::add(const std::string& name, LayerKey key) {
  keys.emplace(name, key);
  names.emplace(key, name);
}

LayerKey LayerTable::get(const std::string& name) const {
  auto found = keys.find(name);
  if (found == keys.end()) throw Error(path + ": no layer " + name);
  return found->second;
}

std::string LayerTable::name_of(const LayerKey& key) const {
  auto found = names.find(key);
  return found == names.end() ? std::string() : found->second;
}

}  // namespace lupgen
