#pragma once

#include <cstdint>
#include <memory>
#include <string>
#include <vector>

#include <pybind11/pybind11.h>

#include "register_port.h"

class Vwenlix_control;
class VerilatedContext;

namespace wenlix {

struct Outputs {
  unsigned band, code, dac_enable, inject_en, pulse_width, ratio, post_sel;
  unsigned out_enable, locked, fault;
};

class Bench : public RegisterPort {
 public:
  Bench(pybind11::object plant, double reference_hz);
  ~Bench() override;

  void write(unsigned address, std::uint16_t data) override;
  std::uint16_t read(unsigned address) override;

  void step(long count = 1);
  void reset(long cycles = 4);
  void stop_reference();
  void start_reference(double delay_s = 0.0);
  void set_reference_hz(double hz);
  void add_watch(pybind11::object callback);
  void open_trace(const std::string& path);

  Outputs outputs() const;
  long cycle() const { return cycle_; }
  double time_s() const { return time_s_; }
  double reference_hz() const { return 1.0 / period_s_; }
  bool reference_running() const { return running_; }
  std::uint16_t status() const { return status_; }
  pybind11::object plant() const { return plant_; }

 private:
  struct Event {
    double time_s;
    int level;
  };

  void period();
  void idle(double duration_s);
  void add_rises(const pybind11::list& rises, double start_s);
  void drive_until(double until_s);
  void set_divider(int level);
  void evaluate();
  void record();

  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vwenlix_control> top_;
  pybind11::object plant_, reference_edge_, advance_;
  std::vector<pybind11::object> watches_;
  std::vector<Event> pending_;  // divider edges not yet driven
  std::FILE* trace_ = nullptr;

  double period_s_;
  double time_s_ = 0.0;
  long cycle_ = 0;
  bool running_ = true;
  bool bus_busy_ = false;
  std::uint16_t status_ = 0;
  int sample_ = 0, crossing_ = 0;
};

}  // namespace wenlix
