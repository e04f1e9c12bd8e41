#include <boost/program_options.hpp>
#include <cstdlib>
#include <iostream>

#include "build.hpp"

namespace po = boost::program_options;
using namespace lupgen;

namespace {

const char* const usage =
    "usage: lupgen request CELL.sym -o REQUEST.json\n"
    "       lupgen build CELL.sym --devices DEV.json --device-gds DEV.gds --gds OUT.gds --lef OUT.lef"
    " [--shapes OUT.txt] [--access OUT.txt] [--times]\n"
    "       lupgen site -o SITE.lef\n";

std::string required(const po::variables_map& values, const std::string& name, const std::string& command) {
  if (!values.count(name) || values[name].as<std::string>().empty()) {
    throw Error(command + " needs --" + name);
  }
  return values[name].as<std::string>();
}

int run(int argc, char** argv) {
  po::options_description options("options");
  options.add_options()
      ("help,h", "show this help")
      ("output,o", po::value<std::string>(), "output file of request and site")
      ("devices", po::value<std::string>(), "device JSON written by klayout/devices.py")
      ("device-gds", po::value<std::string>(), "device GDS written by klayout/devices.py")
      ("gds", po::value<std::string>(), "cell GDS to write")
      ("lef", po::value<std::string>(), "cell LEF to write")
      ("shapes", po::value<std::string>(), "text dump of the cell's own rectangles")
      ("access", po::value<std::string>(), "pin-access report")
      ("times", "print the seconds of the expand, route and check steps")
      ("pdk-root", po::value<std::string>(), "kit root (default $PDK_ROOT)")
      ("kit", po::value<std::string>()->default_value("ihp-sg13g2"), "kit folder under the root")
      ("template", po::value<std::string>()->default_value("cells/template.sym"), "row template");
  po::options_description hidden;
  hidden.add_options()
      ("command", po::value<std::string>())
      ("sym", po::value<std::string>());
  po::options_description all;
  all.add(options).add(hidden);
  po::positional_options_description positional;
  positional.add("command", 1).add("sym", 1);

  po::variables_map values;
  po::store(po::command_line_parser(argc, argv).options(all).positional(positional).run(), values);
  po::notify(values);
  if (values.count("help")) {
    std::cout << usage << options;
    return 0;
  }
  if (!values.count("command")) throw Error(std::string("no command given\n") + usage);
  const std::string command = values["command"].as<std::string>();
  if (command != "request" && command != "build" && command != "site") {
    throw Error("unknown command " + command + "\n" + usage);
  }

  std::string pdk_root;
  if (values.count("pdk-root")) {
    pdk_root = values["pdk-root"].as<std::string>();
  } else if (const char* env = std::getenv("PDK_ROOT")) {
    pdk_root = env;
  }
  const Kit kit = load_kit(pdk_root, values["kit"].as<std::string>());
  const Template row = parse_template(values["template"].as<std::string>());

  OutputSet outputs;
  if (command == "site") {
    if (values.count("sym")) throw Error("site takes no cell file");
    outputs.add(required(values, "output", command), lef_site(row));
  } else {
    if (!values.count("sym")) throw Error(command + " needs a cell file");
    const Cell cell = parse_cell(values["sym"].as<std::string>(), row);
    if (command == "request") {
      outputs.add(required(values, "output", command), request_json(cell));
    } else {
      const std::string devices_path = required(values, "devices", command);
      const std::string device_gds = required(values, "device-gds", command);
      const std::string gds_path = required(values, "gds", command);
      const std::string lef_path = required(values, "lef", command);
      const DeviceSet devices = load_devices(devices_path);
      const GdsStructures structures = read_gds_structures(device_gds);
      StepTimes times;
      const Layout layout = build_layout(kit, row, cell, devices, &times);
      if (values.count("times")) {
        std::cout << "expand_s = " << times.expand << "\nroute_s = " << times.route << "\ncheck_s = " << times.check
                  << "\n";
      }
      const auto rects = boundary_rects(layout);
      outputs.add(gds_path, gds_library(layout, structures, rects));
      outputs.add(lef_path, lef_macro(layout, row, kit));
      if (values.count("shapes")) outputs.add(values["shapes"].as<std::string>(), shapes_text(rects));
      if (values.count("access")) {
        outputs.add(values["access"].as<std::string>(), access_report(layout.cell, pin_access(kit, row, layout)));
      }
    }
  }
  outputs.commit();
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    return run(argc, argv);
  } catch (const Error& error) {
    for (const auto& message : error.messages()) std::cerr << "lupgen: " << message << "\n";
  } catch (const std::exception& error) {
    std::cerr << "lupgen: " << error.what() << "\n";
  }
  return 1;
}
