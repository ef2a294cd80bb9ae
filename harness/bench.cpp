#include "bench.h"

#include <algorithm>
#include <cstdio>
#include <stdexcept>

#include "Vwenlix_control.h"
#include "verilated.h"

namespace py = pybind11;

namespace wenlix {

Bench::Bench(py::object plant, double reference_hz)
    : context_(std::make_unique<VerilatedContext>()),
      top_(std::make_unique<Vwenlix_control>(context_.get())),
      plant_(std::move(plant)),
      period_s_(1.0 / reference_hz) {
  reference_edge_ = plant_.attr("reference_edge");
  advance_ = plant_.attr("advance");
  top_->clk = 0;
  top_->rst_n = 1;
  top_->div_clk = 0;
  top_->sample = 0;
  top_->crossing = 0;
  top_->reg_addr = STATUS;
  top_->reg_wdata = 0;
  top_->reg_write = 0;
  evaluate();
}

Bench::~Bench() {
  if (trace_) std::fclose(trace_);
  top_->final();
}

Outputs Bench::outputs() const {
  unsigned units = 0;
  for (unsigned bit = 0; bit < 15; ++bit) units += (top_->dac_therm >> bit) & 1u;
  return {top_->band,      64 * units + top_->dac_bin, top_->dac_enable, top_->inject_en,
          top_->pulse_width, top_->ratio,              top_->post_sel,   top_->out_enable,
          top_->locked,    top_->fault};
}

void Bench::evaluate() {
  top_->eval();
  context_->timeInc(1);
}

// RESET
// Asynchronous reset held over a few running reference periods, so both clock domains see it.
void Bench::reset(long cycles) {
  top_->rst_n = 0;
  evaluate();
  step(cycles);
  top_->rst_n = 1;
  evaluate();
}

// REGISTER PORT
void Bench::write(unsigned address, std::uint16_t data) {
  if (!running_) throw std::runtime_error("register write with the reference stopped");
  top_->reg_addr = address;
  top_->reg_wdata = data;
  top_->reg_write = 1;
  bus_busy_ = true;
  step();
  top_->reg_write = 0;
  top_->reg_addr = STATUS;
  bus_busy_ = false;
  evaluate();
}

std::uint16_t Bench::read(unsigned address) {
  if (!running_) throw std::runtime_error("register read with the reference stopped");
  top_->reg_addr = address;
  bus_busy_ = true;
  step();
  std::uint16_t data = top_->reg_rdata;
  top_->reg_addr = STATUS;
  bus_busy_ = false;
  evaluate();
  return data;
}

// REFERENCE CONTROL
void Bench::stop_reference() { running_ = false; }

// The delay shifts the returning reference against the ring, so a case can pick the phase it returns at.
void Bench::start_reference(double delay_s) {
  if (delay_s > 0) idle(delay_s);
  running_ = true;
}

void Bench::set_reference_hz(double hz) {
  if (!(hz > 0)) throw std::invalid_argument("reference frequency must be positive");
  period_s_ = 1.0 / hz;
}

void Bench::add_watch(py::object callback) { watches_.push_back(std::move(callback)); }

void Bench::open_trace(const std::string& path) {
  trace_ = std::fopen(path.c_str(), "w");
  if (!trace_) throw std::runtime_error("cannot write the trace " + path);
  std::fprintf(trace_, "cycle,time_us,band,code,phase_error_ps,inject_en,locked,state,out_enable,fault\n");
}

// ONE REFERENCE PERIOD
void Bench::step(long count) {
  for (long index = 0; index < count; ++index) {
    if (running_)
      period();
    else
      idle(period_s_);
    ++cycle_;
    if (!bus_busy_ && running_) status_ = top_->reg_rdata;
    record();
    for (auto& watch : watches_) watch();
  }
}

void Bench::period() {
  double start = time_s_;
  Outputs before = outputs();

  // strobe and pulse see the outputs registered at the previous edge
  py::tuple flops = reference_edge_(before.band, before.code, before.dac_enable, before.inject_en,
                                    before.pulse_width, before.ratio, before.post_sel);
  int sample = flops[0].cast<int>();
  int crossing = flops[1].cast<int>();

  // rising edge, then the flop outputs settle for the next edge
  top_->clk = 1;
  evaluate();
  top_->sample = sample;
  top_->crossing = crossing;
  evaluate();

  // ring over the period with the new settings
  Outputs after = outputs();
  py::list rises = advance_(period_s_, after.band, after.code, after.dac_enable, after.ratio);
  add_rises(rises, start);
  drive_until(start + period_s_ / 2);
  top_->clk = 0;
  evaluate();
  drive_until(start + period_s_);
  time_s_ = start + period_s_;
}

// Ring and divider run on without reference edges.
void Bench::idle(double duration_s) {
  double start = time_s_;
  Outputs now = outputs();
  py::list rises = advance_(duration_s, now.band, now.code, now.dac_enable, now.ratio);
  add_rises(rises, start);
  drive_until(start + duration_s);
  time_s_ = start + duration_s;
}

// DIVIDER EDGES
// The plant gives rising edges only. Each fall is placed half a divider period after its rise,
// from the ring frequency the plant reports, and a rise that comes first forces the fall.
void Bench::add_rises(const py::list& rises, double start_s) {
  for (auto rise : rises) pending_.push_back({start_s + rise.cast<double>(), 1});
}

void Bench::drive_until(double until_s) {
  double frequency = plant_.attr("frequency_hz").cast<double>();
  double half = frequency > 0 ? 0.5 * top_->ratio / frequency : 0.5 * period_s_;
  while (!pending_.empty()) {
    auto next = std::min_element(pending_.begin(), pending_.end(),
                                 [](const Event& a, const Event& b) { return a.time_s < b.time_s; });
    if (next->time_s > until_s) break;
    Event event = *next;
    pending_.erase(next);
    if (top_->div_clk) set_divider(0);
    if (event.level) {
      set_divider(1);
      pending_.push_back({event.time_s + half, 0});
    }
  }
}

void Bench::set_divider(int level) {
  top_->div_clk = level;
  evaluate();
}

// TRACE
void Bench::record() {
  if (!trace_) return;
  Outputs now = outputs();
  double error = plant_.attr("phase_error_s").cast<double>();
  std::fprintf(trace_, "%ld,%.6f,%u,%u,%.3f,%u,%u,%u,%u,%u\n", cycle_, time_s_ * 1e6, now.band,
               now.code, error * 1e12, now.inject_en, now.locked, status_ & STATUS_STATE,
               now.out_enable, now.fault);
}

}  // namespace wenlix
