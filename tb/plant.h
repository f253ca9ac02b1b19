// Loop plant for the logic bench

#pragma once

#include <array>
#include <cmath>
#include <cstdint>
#include <deque>

#include "plant_tt.h"

// Phase buffer trim, a design constant of the buffer: seven thermometer cells of 8 units and three binary units
namespace buffer {
constexpr double trim_step_pct = 0.19;  // duty a unit
constexpr int trim_mid_code = 32;       // 50% with no offset
constexpr int trim_reset_n = 0x387;     // code 32: th4n to th1n low
}  // namespace buffer

// Units switched on by one phase's active-low trim inputs (th7n..th1n on bits 9..3, lsb2n..lsb0n on 2..0)
inline int trim_units(int trim_n) {
  int units = 0;
  for (int cell = 3; cell <= 9; cell++) units += ((trim_n >> cell) & 1) ? 0 : 8;
  for (int bit = 0; bit < 3; bit++) units += ((trim_n >> bit) & 1) ? 0 : (1 << bit);
  return units;
}

// Logic outputs as the plant sees them
struct Controls {
  int band = 64;
  bool bias_en = false;
  bool vc_preset = false;
  bool cp_en = false;
  bool pfd_rst = true;
  bool div_rst = true;
  int div_n = 3;
  std::array<int, 8> trim_n{buffer::trim_reset_n, buffer::trim_reset_n, buffer::trim_reset_n, buffer::trim_reset_n,
                            buffer::trim_reset_n, buffer::trim_reset_n, buffer::trim_reset_n, buffer::trim_reset_n};
  int dd_sel = 0;
  bool dd_chop = false;
};

// Oscillator, divider, tri-state detector with registered flags, pump, filter and duty detector
class Plant {
 public:
  // Settings
  double f_ref_hz = plant_tt::f_ref_hz;
  double step_s = 1e-12;
  std::array<double, 8> duty_offset_pct{};
  double comparator_offset_pct = 0;

  // State seen by the logic
  bool early = false;
  bool late = false;
  bool dd_out = false;

  // Loop state
  double time_s = 0;
  double phase = 0;
  double vc1 = 0, vcp = 0, vctrl = 0;

  // Reference edges the detector lost to its own reset since the last clear
  int lost_ref_edges = 0;

  Plant() { averages.fill(50.0); }

  double duty_pct(int phase_index, int units) const {
    return 50.0 + duty_offset_pct[phase_index] + buffer::trim_step_pct * (units - buffer::trim_mid_code);
  }

  double frequency() const { return plant_tt::f_osc(controls.band, vctrl); }

  // Run one reference period; the logic's new outputs take effect a logic delay after the edge
  void cycle(const Controls &next) {
    const double period = 1.0 / f_ref_hz;
    const double edge = time_s;

    // Comparator clocked by the reference edge
    const double seen = averages[controls.dd_sel] - 50.0 +
                        (controls.dd_chop ? -comparator_offset_pct : comparator_offset_pct);
    const bool comparator = controls.dd_chop ? (seen < 0) : (seen > 0);
    dd_out = comparator;

    // Reference edge with the old controls
    ref_edge(edge);

    bool applied = false;
    const int steps = static_cast<int>(std::lround(period / step_s));
    for (int k = 0; k < steps; k++) {
      const double t = edge + k * step_s;
      if (!applied && t >= edge + plant_tt::logic_delay_s) {
        apply(next);
        applied = true;
      }
      events(t);
      integrate(t);
    }
    if (!applied) apply(next);
    time_s = edge + steps * step_s;

    // Duty averages
    const double settle = 1.0 - std::exp(-period / plant_tt::duty_average_s);
    for (int i = 0; i < 8; i++) averages[i] += (duty_pct(i, trim_units(controls.trim_n[i])) - averages[i]) * settle;
  }

 private:
  Controls controls;
  std::array<double, 8> averages{};
  bool up = false, dn = false;
  double reset_end = -1;
  double late_sample = -1;
  std::deque<double> fb_edges;
  std::deque<double> early_samples;
  bool dividing = false;
  double next_fb_phase = 0;

  bool resetting(double t) const { return t < reset_end; }

  void start_reset(double t) {
    if (up && dn && !resetting(t)) reset_end = t + plant_tt::pfd_reset_s;
  }

  void ref_edge(double t) {
    late_sample = t + plant_tt::window_s;
    if (controls.pfd_rst) return;
    if (resetting(t) || up) {
      lost_ref_edges++;
      return;
    }
    up = true;
    start_reset(t);
  }

  void fb_edge(double t) {
    if (controls.pfd_rst) return;
    early_samples.push_back(t + plant_tt::window_s);
    if (resetting(t) || dn) return;
    dn = true;
    start_reset(t);
  }

  void apply(const Controls &next) {
    // Detector reset clears the flags too
    if (next.pfd_rst && !controls.pfd_rst) {
      up = dn = false;
      reset_end = -1;
      early = late = false;
      early_samples.clear();
    }

    // Divider starts on release; its first edge is the (N + 1)th oscillator edge
    if (next.div_rst) {
      dividing = false;
      fb_edges.clear();
    } else if (controls.div_rst) {
      dividing = true;
      next_fb_phase = std::ceil(phase) + 10 + next.div_n;
    }
    controls = next;
  }

  void events(double t) {
    while (!fb_edges.empty() && fb_edges.front() <= t) {
      fb_edge(fb_edges.front());
      fb_edges.pop_front();
    }
    if (reset_end > 0 && t >= reset_end) {
      up = dn = false;
      reset_end = -1;
    }
    if (late_sample > 0 && t >= late_sample) {
      late = !controls.pfd_rst && up && !dn;
      late_sample = -1;
    }
    while (!early_samples.empty() && early_samples.front() <= t) {
      early = !controls.pfd_rst && dn && !up;
      early_samples.pop_front();
    }
  }

  void integrate(double t) {
    using namespace plant_tt;
    const double dt = step_s;

    // Pump into the filter, or preset to vmid
    double current = 0;
    if (controls.cp_en) current = icp_a * ((up ? 1 : 0) - (dn ? 1 : 0));
    const double i1 = (vcp - vc1) / r1_ohm;
    const double i3 = (vcp - vctrl) / r3_ohm;
    double dvcp = (current - i1 - i3) / c2_f * dt;
    double dvc1 = i1 / c1_f * dt;
    double dvctrl = i3 / c3_f * dt;
    if (controls.vc_preset) {
      dvc1 += (vmid_v - vc1) / (preset_ohm * c1_f) * dt;
      const double pull = std::min(1.0, dt / (preset_ohm * c2_f));
      dvcp = (vmid_v - vcp) * pull;
      dvctrl = (vmid_v - vctrl) * std::min(1.0, dt / (preset_ohm * c3_f));
    }
    vcp = std::clamp(vcp + dvcp, 0.0, vdd_v);
    vc1 = std::clamp(vc1 + dvc1, 0.0, vdd_v);
    vctrl = std::clamp(vctrl + dvctrl, 0.0, vdd_v);

    // Oscillator phase and divider
    const double f = frequency();
    const double next_phase = phase + f * dt;
    if (dividing && next_phase >= next_fb_phase) {
      const double crossing = t + (next_fb_phase - phase) / f;
      fb_edges.push_back(crossing + divider_delay_s);
      next_fb_phase += 10 + controls.div_n;
    }
    phase = next_phase;
  }
};
