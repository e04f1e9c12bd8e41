#pragma once

#include <map>
#include <string>
#include <vector>

#include "layers.hpp"
#include "sym.hpp"

namespace lupgen {

struct LayerPolygons {
  LayerKey layer;
  std::vector<std::vector<Point>> polygons;  // nm, device coordinates
};

struct DeviceData {
  std::string name;
  std::string pcell;
  std::map<std::string, std::string> params;
  std::string gds_cell;
  Length bbox[4] = {0, 0, 0, 0};
  std::map<std::string, std::vector<LayerPolygons>> terminals;
  std::vector<LayerPolygons> shapes;
  bool has_tie = false;  // npn13G2 substrate-tie ring, device coordinates
  Length tie_outer[4] = {0, 0, 0, 0};
  Length tie_inner[4] = {0, 0, 0, 0};
};

// The device JSON written by klayout/devices.py.
struct DeviceSet {
  std::string file;
  std::vector<DeviceData> devices;

  const DeviceData* find(const std::string& name) const;
};

DeviceSet load_devices(const std::string& path);

}  // namespace lupgen
