#pragma once

#include <cstdint>

namespace wenlix {

// ADDRESSES
enum Register : unsigned {
  CONTROL = 0,
  RATIO = 1,
  BAND_OVERRIDE = 2,
  DAC_OVERRIDE = 3,
  TRACK = 4,
  STATUS = 5,
  BAND = 6,
  DAC = 7,
  COUNT = 8,
};

// CONTROL FIELDS
constexpr std::uint16_t CONTROL_ENABLE = 1u << 0;
constexpr std::uint16_t CONTROL_RESTART = 1u << 1;  // clears itself
constexpr std::uint16_t CONTROL_BAND_OVERRIDE = 1u << 2;
constexpr std::uint16_t CONTROL_DAC_OVERRIDE = 1u << 3;
constexpr std::uint16_t CONTROL_HOLD_TRACKING = 1u << 4;

// STATUS FIELDS
constexpr std::uint16_t STATUS_STATE = 0xf;
constexpr std::uint16_t STATUS_LOCKED = 1u << 4;
constexpr std::uint16_t STATUS_LOST = 1u << 5;  // sticky, write 1 to clear
constexpr std::uint16_t STATUS_FAULT = 1u << 6;
constexpr unsigned STATUS_CAUSE_SHIFT = 8;

enum FailCause : unsigned { CAUSE_NONE = 0, CAUSE_RANGE = 1, CAUSE_TIMEOUT = 2, CAUSE_REFERENCE = 3 };

inline unsigned fail_cause(std::uint16_t status) { return (status >> STATUS_CAUSE_SHIFT) & 3u; }

// RATIO FIELDS
inline std::uint16_t ratio_word(unsigned n, unsigned post_div, unsigned pulse_width) {
  return static_cast<std::uint16_t>((n & 0x3fu) | (post_div & 3u) << 6 | (pulse_width & 3u) << 8);
}

// TRACK FIELDS
inline std::uint16_t track_word(unsigned gain_shift, unsigned lock_threshold) {
  return static_cast<std::uint16_t>((gain_shift & 7u) | (lock_threshold & 0xffu) << 4);
}

// Each access takes one reference cycle, as on the bus of the chip.
class RegisterPort {
 public:
  virtual ~RegisterPort() = default;
  virtual void write(unsigned address, std::uint16_t data) = 0;
  virtual std::uint16_t read(unsigned address) = 0;
};

}  // namespace wenlix
