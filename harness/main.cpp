#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>

#include <pybind11/embed.h>
#include <pybind11/stl.h>

#include "bench.h"
#include "python_executable.h"
#include "verilated.h"

namespace py = pybind11;
using wenlix::Bench;

// PYTHON MODULE
PYBIND11_EMBEDDED_MODULE(wenlix_harness, module) {
  py::class_<Bench>(module, "Bench")
      .def("step", &Bench::step, py::arg("count") = 1)
      .def("reset", &Bench::reset, py::arg("cycles") = 4)
      .def("write", &Bench::write)
      .def("read", &Bench::read)
      .def("stop_reference", &Bench::stop_reference)
      .def("start_reference", &Bench::start_reference, py::arg("delay_s") = 0.0)
      .def("set_reference_hz", &Bench::set_reference_hz)
      .def("add_watch", &Bench::add_watch)
      .def_property_readonly("cycle", &Bench::cycle)
      .def_property_readonly("time_s", &Bench::time_s)
      .def_property_readonly("reference_hz", &Bench::reference_hz)
      .def_property_readonly("reference_running", &Bench::reference_running)
      .def_property_readonly("status", &Bench::status)
      .def_property_readonly("state", [](const Bench& bench) { return bench.status() & wenlix::STATUS_STATE; })
      .def_property_readonly("plant", &Bench::plant)
      .def_property_readonly("band", [](const Bench& bench) { return bench.outputs().band; })
      .def_property_readonly("code", [](const Bench& bench) { return bench.outputs().code; })
      .def_property_readonly("dac_enable", [](const Bench& bench) { return bench.outputs().dac_enable; })
      .def_property_readonly("inject_en", [](const Bench& bench) { return bench.outputs().inject_en; })
      .def_property_readonly("pulse_width", [](const Bench& bench) { return bench.outputs().pulse_width; })
      .def_property_readonly("ratio", [](const Bench& bench) { return bench.outputs().ratio; })
      .def_property_readonly("post_sel", [](const Bench& bench) { return bench.outputs().post_sel; })
      .def_property_readonly("out_enable", [](const Bench& bench) { return bench.outputs().out_enable; })
      .def_property_readonly("locked", [](const Bench& bench) { return bench.outputs().locked; })
      .def_property_readonly("fault", [](const Bench& bench) { return bench.outputs().fault; });
}

namespace {

int usage(const char* message) {
  std::cerr << "error: " << message << "\n"
            << "usage: wenlix_harness --params FILE --ratio N --post P --seed S --case NAME\n"
            << "                      [--cycles K] [--trace FILE.csv] [--plant MODULE.CLASS]\n";
  return 2;
}

// Sources live two levels above build/harness/.
std::filesystem::path project_root() {
  auto executable = std::filesystem::canonical("/proc/self/exe");
  return executable.parent_path().parent_path().parent_path();
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);

  // OPTIONS
  std::map<std::string, std::string> options = {{"--plant", "wenlix.model.Plant"}, {"--post", "1"},
                                                {"--seed", "1"}, {"--cycles", "0"}};
  for (int index = 1; index < argc; ++index) {
    std::string name = argv[index];
    if (name.rfind("--", 0) != 0 || index + 1 >= argc) return usage(("bad option " + name).c_str());
    options[name] = argv[++index];
  }
  for (const char* required : {"--params", "--ratio", "--case"})
    if (!options.count(required)) return usage((std::string("missing ") + required).c_str());
  static const char* known[] = {"--params", "--ratio", "--post", "--seed", "--case", "--cycles", "--trace", "--plant"};
  for (const auto& [name, value] : options) {
    bool found = false;
    for (const char* option : known) found = found || name == option;
    if (!found) return usage(("unknown option " + name).c_str());
  }

  // The interpreter finds its library and packages from the Python the harness was built with,
  // not from whatever python3 comes first on PATH.
  PyConfig config;
  PyConfig_InitPythonConfig(&config);
  PyConfig_SetBytesString(&config, &config.program_name, WENLIX_PYTHON);
  py::scoped_interpreter interpreter(&config);
  try {
    py::module_ sys = py::module_::import("sys");
    sys.attr("path").attr("insert")(0, project_root().string());
    sys.attr("dont_write_bytecode") = true;
    py::module_::import("wenlix_harness");

    // CASE AND PLANT
    py::module_ scenarios = py::module_::import("wenlix.scenarios");
    py::object scenario = scenarios.attr("case")(options["--case"], std::stoi(options["--ratio"]),
                                                 std::stoi(options["--post"]), std::stoi(options["--seed"]),
                                                 std::stol(options["--cycles"]));
    py::object params = scenario.attr("plant_params")(scenarios.attr("load_params")(options["--params"]));
    std::string plant_name = options["--plant"];
    auto dot = plant_name.rfind('.');
    if (dot == std::string::npos) return usage("--plant takes MODULE.CLASS");
    py::object plant_class = py::module_::import(plant_name.substr(0, dot).c_str()).attr(plant_name.substr(dot + 1).c_str());
    py::object plant = plant_class(params, std::stoi(options["--seed"]));

    // RUN
    Bench bench(plant, params["fref_hz"].cast<double>());
    if (options.count("--trace")) bench.open_trace(options["--trace"]);
    py::dict result = scenario.attr("run")(py::cast(&bench, py::return_value_policy::reference));

    // REPORT
    long failures = 0;
    for (auto check : result["checks"]) {
      auto name = check.attr("name").cast<std::string>();
      bool passed = check.attr("passed").cast<bool>();
      auto detail = check.attr("detail").cast<std::string>();
      failures += passed ? 0 : 1;
      std::printf("check %s %s: %s\n", name.c_str(), passed ? "pass" : "FAIL", detail.c_str());
    }
    py::object lock_s = result["lock_s"];
    if (lock_s.is_none())
      std::printf("lock_us = none\n");
    else
      std::printf("lock_us = %.3f\n", lock_s.cast<double>() * 1e6);
    if (result.contains("figures"))
      for (auto item : result["figures"].cast<py::dict>())
        std::printf("%s = %.3f\n", item.first.cast<std::string>().c_str(), item.second.cast<double>());
    auto out = bench.outputs();
    std::printf("status = 0x%04x\n", bench.status());
    std::printf("band = %u\n", out.band);
    std::printf("code = %u\n", out.code);
    std::printf("cycles = %ld\n", bench.cycle());
    std::printf("failures = %ld\n", failures);
  } catch (const std::exception& error) {
    std::fflush(stdout);
    std::cerr << "error: " << error.what() << "\n";
    return 2;
  }
  return 0;
}
