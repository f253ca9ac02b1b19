// Plant parameters at tt

#pragma once

#include <algorithm>
#include <cmath>

// The loop filter, pump, window, detector window and duty trim step are the plan's values. The band
// table is a smooth curve through the osc bench's tt figures of the sign-off run (1.660 GHz at code 0
// and 0.15 V, 5.171 GHz at code 127 and 0.50 V, Kvco 0.67 to 1.54 GHz/V over all bands), not a table
// measured band by band. A later fit of the block benches may regenerate this file.
namespace plant_tt {

// Reference
constexpr double f_ref_hz = 250e6;

// Loop filter and pump
constexpr double r1_ohm = 2.5e3;
constexpr double c1_f = 47e-12;
constexpr double c2_f = 0.7e-12;
constexpr double r3_ohm = 4e3;
constexpr double c3_f = 0.2e-12;
constexpr double icp_a = 200e-6;
constexpr double preset_ohm = 500;
constexpr double vdd_v = 0.70;

// Control window
constexpr double vctrl_low_v = 0.15;
constexpr double vctrl_high_v = 0.50;
constexpr double vmid_v = 0.30;

// Oscillator ends at the window ends (osc bench, tt)
constexpr double f_lowest_hz = 1.660e9;
constexpr double f_highest_hz = 5.171e9;
constexpr double kvco_lowest_hz_per_v = 0.67e9;
constexpr double kvco_highest_hz_per_v = 1.54e9;
constexpr int band_codes = 128;

// Detector, divider and logic delays
constexpr double window_s = 40e-12;
constexpr double pfd_reset_s = 80e-12;
constexpr double divider_delay_s = 60e-12;
constexpr double logic_delay_s = 30e-12;

// Duty detector
constexpr double trim_step_pct = 0.3;
constexpr double duty_average_s = 40e-9;

// Fine gain of a band, geometric between the end bands
inline double kvco(int code) {
  return kvco_lowest_hz_per_v * std::pow(kvco_highest_hz_per_v / kvco_lowest_hz_per_v, code / 127.0);
}

// Frequency of a band at vmid, geometric between the end bands
inline double f_band(int code) {
  const double first = f_lowest_hz + kvco(0) * (vmid_v - vctrl_low_v);
  const double last = f_highest_hz - kvco(127) * (vctrl_high_v - vmid_v);
  return first * std::pow(last / first, code / 127.0);
}

// Oscillator frequency; the ring's fine range ends at the window
inline double f_osc(int code, double vctrl) {
  const double v = std::clamp(vctrl, vctrl_low_v, vctrl_high_v);
  return f_band(code) + kvco(code) * (v - vmid_v);
}

}  // namespace plant_tt
