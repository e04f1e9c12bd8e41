#include "kit.hpp"

#include <sys/stat.h>

#include "error.hpp"
#include "stack.hpp"

namespace lupgen {

namespace {

bool is_directory(const std::string& path) {
  struct stat info {};
  return stat(path.c_str(), &info) == 0 && S_ISDIR(info.st_mode);
}

}  // namespace

Kit load_kit(const std::string& pdk_root, const std::string& kit) {
  if (pdk_root.empty()) throw Error("no PDK root: give --pdk-root or set PDK_ROOT");
  if (!is_directory(pdk_root)) throw Error("PDK root " + pdk_root + " is not a folder");
  const std::string folder = pdk_root + "/" + kit;
  if (kit.empty() || !is_directory(folder)) {
    throw Error("kit " + kit + ": no folder " + folder);
  }
  std::string name = kit;
  auto dash = name.find('-');
  if (dash != std::string::npos) name = name.substr(dash + 1);
  const std::string klayout = folder + "/libs.tech/klayout";
  std::string fallback = klayout + "/python/" + name + "_pycell_lib/" + name + "_tech.json";
  struct stat info {};
  if (stat(fallback.c_str(), &info) != 0) fallback.clear();
  return load_kit_files(klayout + "/tech/drc/rule_decks/" + name + "_tech_default.json",
                        klayout + "/tech/" + name + ".lyp", fallback);
}

Kit load_kit_files(const std::string& rules_path, const std::string& layers_path,
                   const std::string& fallback_rules) {
  Kit kit{Rules::load(rules_path, fallback_rules), LayerTable::load(layers_path)};
  for (const auto& name : required_layer_names()) kit.layers.get(name);
  return kit;
}

}  // namespace lupgen
