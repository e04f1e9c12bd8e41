#include "lef.hpp"

#include <cctype>
#include <map>
#include <sstream>

#include "stack.hpp"

namespace lupgen {

namespace {

const char* const header = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";

std::string upper(std::string text) {
  for (auto& ch : text) ch = static_cast<char>(std::toupper(static_cast<unsigned char>(ch)));
  return text;
}

void rect_line(std::ostringstream& out, const Rect& r, const char* indent) {
  out << indent << "RECT " << format_um(left(r)) << " " << format_um(bottom(r)) << " "
      << format_um(right(r)) << " " << format_um(top(r)) << " ;\n";
}

}  // namespace

std::string lef_site(const Template& row) {
  std::ostringstream out;
  out << header;
  out << "SITE " << row.site << "\n";
  out << "  CLASS CORE ;\n";
  out << "  SYMMETRY X Y ;\n";
  out << "  SIZE " << format_um(row.site_width) << " BY " << format_um(row.height) << " ;\n";
  out << "END " << row.site << "\n\n";
  out << "END LIBRARY\n";
  return out.str();
}

std::string lef_macro(const Layout& layout, const Template& row, const Kit& kit) {
  std::ostringstream out;
  const std::string& name = layout.cell;
  out << header;
  out << "MACRO " << name << "\n";
  out << "  CLASS CORE ;\n";
  out << "  ORIGIN 0 0 ;\n";
  out << "  FOREIGN " << name << " 0 0 ;\n";
  out << "  SIZE " << format_um(layout.width) << " BY " << format_um(layout.height) << " ;\n";
  out << "  SYMMETRY X Y ;\n";
  out << "  SITE " << row.site << " ;\n";

  // PINS
  std::map<std::string, std::vector<const PinPort*>> nets;
  for (const auto& port : layout.ports) nets[port.net].push_back(&port);
  std::map<int, Region> pin_metal;
  for (const auto& [net, ports] : nets) {
    std::string direction;
    std::string use;
    bool abutment = false;
    const PinPort* first_pin = nullptr;
    for (const PinPort* port : ports) {
      if (port->abutment) {
        abutment = true;
        if (use.empty()) use = port->use;
      } else {
        if (first_pin && port->direction != first_pin->direction) {
          throw Error(port->origin, "pin " + net + " is " + port->direction + " here but " +
                                        first_pin->direction + " at line " +
                                        std::to_string(first_pin->origin.line));
        }
        if (!first_pin) first_pin = port;
      }
    }
    direction = first_pin ? first_pin->direction : "inout";
    if (use.empty()) use = "signal";

    out << "  PIN " << net << "\n";
    out << "    DIRECTION " << upper(direction) << " ;\n";
    out << "    USE " << upper(use) << " ;\n";
    if (abutment) out << "    SHAPE ABUTMENT ;\n";
    out << "    PORT\n";
    std::map<int, std::vector<Rect>> by_layer;
    for (const PinPort* port : ports) {
      const int conductor = conductor_index(port->metal);
      by_layer[conductor].push_back(port->rect);
      pin_metal[conductor].insert(port->rect);
    }
    for (const auto& [conductor, rects] : by_layer) {
      out << "      LAYER " << conductor_name(conductor) << " ;\n";
      for (const auto& r : rects) rect_line(out, r, "        ");
    }
    out << "    END\n";
    out << "  END " << net << "\n";
  }

  // OBSTRUCTIONS
  std::map<LayerKey, std::string> lef_layer;
  for (int c = 1; c < conductor_count; ++c) lef_layer[kit.layers.get(conductor_name(c) + ".drawing")] = conductor_name(c);
  for (int k = 1; k < cut_count; ++k) lef_layer[kit.layers.get(cut_name(k) + ".drawing")] = cut_name(k);
  std::map<std::string, Region> covered;
  for (const auto& shape : layout.shapes) {
    if (shape.kind == Kind::boundary || shape.kind == Kind::pin_mark || shape.kind == Kind::cut) continue;
    auto found = lef_layer.find(shape.key);
    if (found != lef_layer.end()) covered[found->second].insert(shape.rect);
  }
  for (const auto& part : layout.parts) {
    auto found = lef_layer.find(part.key);
    if (found != lef_layer.end() && conductor_index(found->second) > 0) {
      covered[found->second] = united(covered[found->second], part.region);
    }
  }
  for (const auto& band : layout.keepouts) {
    if (conductor_index(band.layer) > 0 || cut_index(band.layer) > 0) covered[band.layer].insert(band.rect);
  }

  std::ostringstream obstructions;
  auto emit = [&](const std::string& layer) {
    auto found = covered.find(layer);
    if (found == covered.end()) return;
    Region region = found->second;
    const int conductor = conductor_index(layer);
    if (conductor > 0) region = subtracted(region, pin_metal[conductor]);
    const auto rects = rectangles_of(region);
    if (rects.empty()) return;
    obstructions << "    LAYER " << layer << " ;\n";
    for (const auto& r : rects) rect_line(obstructions, r, "      ");
  };
  for (int c = 1; c < conductor_count; ++c) {
    emit(conductor_name(c));
    if (c < cut_count) emit(cut_name(c));
  }
  if (!obstructions.str().empty()) out << "  OBS\n" << obstructions.str() << "  END\n";

  out << "END " << name << "\n\n";
  out << "END LIBRARY\n";
  return out.str();
}

}  // namespace lupgen
