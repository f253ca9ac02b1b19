// Logic bench around the loop plant

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <functional>
#include <memory>
#include <set>
#include <string>
#include <vector>

#include "Vmpclk_logic.h"
#include "plant.h"
#include "verilated.h"

namespace {

// Architecture's cycle counts
constexpr long FIRST_PRESET = 48;
constexpr long REPEAT_PRESET = 32;
constexpr long SETTLE = 4;
constexpr long COUNT = 16;
constexpr long TRIAL = 22;
constexpr long SEARCH = 7 * TRIAL;
constexpr long CLEAN = 32;
constexpr long LOSS_WINDOW = 16;
constexpr long LOSS_FLAGS = 4;
constexpr long TIMEOUT = 256;
constexpr long MOST_RETRIES = 3;
constexpr long DUTY_WAIT = 128;
constexpr long DUTY_BITS = 6;
constexpr long DUTY_DECISIONS = 2 * DUTY_BITS + 2;  // both chop searches and the two confirming decisions
constexpr int TRIM_TOP = 63;
constexpr long START_UP = 359;  // 1.44 us at 250 MHz, against 2 us

// Synchroniser latency: an input fed at edge j reaches the detectors at edge j + 2
constexpr long LATENCY = 2;

// Register addresses
constexpr int ADDR_DIVIDE = 0x0;
constexpr int ADDR_CONTROL = 0x1;
constexpr int ADDR_STATUS = 0x2;
constexpr int ADDR_BAND = 0x4;
constexpr int ADDR_LOSSES = 0x5;
constexpr int ADDR_LOCK_TIME = 0x7;
constexpr int ADDR_TRIM0 = 0x8;

int failures = 0;
int checks = 0;

void check(bool ok, const char *format, ...) {
  char text[512];
  va_list args;
  va_start(args, format);
  std::vsnprintf(text, sizeof text, format, args);
  va_end(args);
  checks++;
  if (!ok) failures++;
  std::printf("  %s %s\n", ok ? "ok  " : "FAIL", text);
  std::fflush(stdout);
}

// One reference edge: inputs fed at the edge, outputs after it
struct Sample {
  bool early_in = false;
  bool late_in = false;
  bool dd_in = false;
  Controls out;
  bool locked = false;
  bool cal_fail = false;
  double vctrl = 0;
  double f_osc = 0;
  int lost_ref_edges = 0;
};

class Bench {
 public:
  VerilatedContext context;
  std::unique_ptr<Vmpclk_logic> top;
  Plant plant;
  std::vector<Sample> trace;
  std::set<long> forced_early;
  long release = 0;

  explicit Bench(double f_ref_hz) {
    top = std::make_unique<Vmpclk_logic>(&context);
    plant.f_ref_hz = f_ref_hz;
    top->clk_ref = 0;
    top->rst_n = 0;
    top->early = top->late = top->dd_out = 0;
    top->reg_addr = 0;
    top->reg_wdata = 0;
    top->reg_we = 0;
    top->eval();
    for (int k = 0; k < 4; k++) edge();
    top->rst_n = 1;
    top->eval();
    release = static_cast<long>(trace.size());
  }

  ~Bench() { top->final(); }

  long now() const { return static_cast<long>(trace.size()); }
  double period() const { return 1.0 / plant.f_ref_hz; }

  Controls outputs() const {
    Controls c;
    c.band = top->band;
    c.bias_en = top->bias_en;
    c.vc_preset = top->vc_preset;
    c.cp_en = top->cp_en;
    c.pfd_rst = top->pfd_rst;
    c.div_rst = top->div_rst;
    c.div_n = top->div_n;
    for (int k = 0; k < 8; k++) {
      int bits = 0;
      for (int bit = 0; bit < 10; bit++) {
        const int index = 10 * k + bit;
        bits |= static_cast<int>((top->trim_n[index / 32] >> (index % 32)) & 1u) << bit;
      }
      c.trim_n[k] = bits;
    }
    c.dd_sel = top->dd_sel;
    c.dd_chop = top->dd_chop;
    return c;
  }

  void edge() {
    Sample sample;
    const long k = now();
    sample.early_in = plant.early || forced_early.count(k);
    sample.late_in = plant.late;
    sample.dd_in = plant.dd_out;
    top->early = sample.early_in;
    top->late = sample.late_in;
    top->dd_out = sample.dd_in;
    top->clk_ref = 1;
    top->eval();
    top->reg_we = 0;
    top->clk_ref = 0;
    top->eval();
    sample.out = outputs();
    sample.locked = top->locked;
    sample.cal_fail = top->cal_fail;
    plant.cycle(sample.out);
    sample.vctrl = plant.vctrl;
    sample.f_osc = plant.frequency();
    sample.lost_ref_edges = plant.lost_ref_edges;
    trace.push_back(sample);
  }

  void run(long cycles) {
    for (long k = 0; k < cycles; k++) edge();
  }

  // Edge index of the first sample from 'from' that meets a condition, or -1
  long first(long from, const std::function<bool(const Sample &)> &condition) const {
    for (long k = std::max(0L, from); k < now(); k++) {
      if (condition(trace[k])) return k;
    }
    return -1;
  }

  void write(int address, int data) {
    top->reg_addr = address;
    top->reg_wdata = data;
    top->reg_we = 1;
    edge();
  }

  int read(int address) {
    top->reg_addr = address;
    top->eval();
    return top->reg_rdata;
  }

  bool flagged(long k) const { return k >= 0 && k < now() && (trace[k].early_in || trace[k].late_in); }
};

// Trim code of one phase's decoder outputs, or -1 when the cells are not a thermometer from th1n
int trim_code(int trim_n) {
  int cells = 0;
  while (cells < 7 && !((trim_n >> (3 + cells)) & 1)) cells++;
  for (int cell = cells; cell < 7; cell++) {
    if (!((trim_n >> (3 + cell)) & 1)) return -1;
  }
  return 8 * cells + (~trim_n & 7);
}

// Decoder outputs for a code, from the buffer's pin definition
int expected_trim_n(int code) {
  int bits = 0;
  for (int cell = 1; cell <= 7; cell++) {
    if ((code >> 3) < cell) bits |= 1 << (2 + cell);
  }
  for (int bit = 0; bit < 3; bit++) {
    if (!((code >> bit) & 1)) bits |= 1 << bit;
  }
  return bits;
}

// Search timing and decisions from the recorded inputs
struct SearchResult {
  bool timing_ok = true;
  int expected_code = 0;
  int code = -1;
  std::vector<int> last_flag;      // per trial: 1 late, -1 early, 0 none
  std::vector<bool> final_empty;   // per trial: no flag at the last comparison taken
};

SearchResult check_search(const Bench &bench, long start) {
  SearchResult result;
  int decided = 0;
  for (int bit = 6; bit >= 0; bit--) {
    const long trial = start + (6 - bit) * TRIAL;
    const int code = decided | (1 << bit);
    for (long k = trial; k < trial + TRIAL && k < bench.now(); k++) {
      const Sample &s = bench.trace[k];
      const bool released = (k >= trial + SETTLE) && (k < trial + SETTLE + COUNT);
      if (s.out.band != code || s.out.pfd_rst == released || s.out.div_rst != s.out.pfd_rst ||
          !s.out.vc_preset || s.out.cp_en) {
        result.timing_ok = false;
      }
    }
    int last = 0;
    for (long k = trial + SETTLE + 2; k <= trial + SETTLE + COUNT; k++) {
      if (bench.trace[k].late_in) last = 1;
      else if (bench.trace[k].early_in) last = -1;
    }
    result.last_flag.push_back(last);
    result.final_empty.push_back(!bench.flagged(trial + SETTLE + COUNT));
    if (last == 1) decided = code;
  }
  result.expected_code = decided;
  if (start + SEARCH < bench.now()) result.code = bench.trace[start + SEARCH].out.band;
  return result;
}

// Lock edge predicted from the inputs: 32 clean cycles at the detector, or -1 before the time-out
long expected_lock(const Bench &bench, long closed) {
  long clean = 0;
  for (long j = closed + 2; j + LATENCY + 1 <= closed + TIMEOUT && j < bench.now(); j++) {
    clean = bench.flagged(j) ? 0 : clean + 1;
    if (clean == CLEAN) return j + LATENCY + 1;
  }
  return -1;
}

// Loss edge predicted from the inputs: 4 flagged cycles of any 16 at the detector, or -1
long expected_loss(const Bench &bench, long closed, long from, long to) {
  for (long j = std::max(from - LATENCY - 1, closed + 2); j + LATENCY + 1 <= to && j < bench.now(); j++) {
    long count = 0;
    for (long i = std::max(j - LOSS_WINDOW + 1, closed + 2); i <= j; i++) count += bench.flagged(i);
    if (count >= LOSS_FLAGS && j + LATENCY + 1 >= from) return j + LATENCY + 1;
  }
  return -1;
}

double band_error(int code, double target_hz) { return plant_tt::f_band(code) / target_hz - 1.0; }

// Acquisition from a preset: search, close, lock or time out
struct Acquisition {
  long preset = -1;
  long search = -1;
  long closed = -1;
  long lock = -1;
  int band = -1;
  SearchResult found;
};

Acquisition acquire(Bench &bench, long preset, long preset_cycles) {
  Acquisition a;
  a.preset = preset;
  a.search = preset + preset_cycles;
  bench.run(std::max(0L, a.search + SEARCH + TIMEOUT + 2 - bench.now()));
  const Sample &before = bench.trace[a.search - 1];
  check(before.out.vc_preset && before.out.bias_en && before.out.pfd_rst && !before.out.cp_en,
        "preset holds vc_preset, bias_en and the detector reset for %ld cycles", preset_cycles);
  a.found = check_search(bench, a.search);
  check(a.found.timing_ok, "search at edge %ld: 7 trials of %ld + %ld + %ld cycles, resets together, preset held",
        a.search, SETTLE, COUNT, TRIAL - SETTLE - COUNT);
  a.band = a.found.code;
  check(a.band == a.found.expected_code, "band %d decided on the last flag of each count (expected %d)", a.band,
        a.found.expected_code);
  a.closed = bench.first(a.search, [](const Sample &s) { return s.out.cp_en; });
  check(a.closed == a.search + SEARCH, "loop closed at edge %ld, %ld cycles after the search began", a.closed,
        a.closed - a.search);
  if (a.closed < 0) return a;
  check(!bench.trace[a.closed].out.vc_preset && !bench.trace[a.closed].out.pfd_rst &&
            !bench.trace[a.closed].out.div_rst,
        "vc_preset and the resets fall as cp_en rises");
  const long predicted = expected_lock(bench, a.closed);
  a.lock = bench.first(a.closed, [](const Sample &s) { return s.locked; });
  if (a.lock > a.closed + TIMEOUT) a.lock = -1;
  check(a.lock == predicted, "lock at edge %ld, predicted %ld from 32 clean cycles at the detector", a.lock,
        predicted);
  return a;
}

// Cold start at N with the reference at f_ref_hz
Acquisition cold_start(Bench &bench, int n) {
  if (n != 13) bench.write(ADDR_DIVIDE, n - 10);
  if (bench.now() == bench.release) bench.edge();
  const long preset = bench.first(bench.release, [](const Sample &s) { return s.out.bias_en; });
  check(preset == bench.release && bench.trace[preset].out.vc_preset,
        "bias_en and vc_preset rise together on the first edge after reset");
  return acquire(bench, preset, FIRST_PRESET);
}

void hold_lock(Bench &bench, long cycles, const char *what) {
  const long from = bench.now();
  bench.run(cycles);
  const long dropped = bench.first(from, [](const Sample &s) { return !s.locked; });
  check(dropped < 0, "lock held for %ld cycles %s", cycles, what);
}

// Cases

void case_lock(int n) {
  std::printf("case lock at N = %d, 250 MHz reference\n", n);
  Bench bench(plant_tt::f_ref_hz);
  const double target = n * plant_tt::f_ref_hz;
  Acquisition a = cold_start(bench, n);
  std::printf("  band %d, %.4f GHz at vmid against %.4f GHz\n", a.band, plant_tt::f_band(a.band) / 1e9,
              target / 1e9);
  check(std::fabs(band_error(a.band, target)) <= 0.024, "band within 2.4%% of the target at vmid (%.2f%%)",
        100 * band_error(a.band, target));
  check(a.lock > 0 && a.lock - a.preset <= START_UP,
        "locked %ld cycles after reset (%.3f us), within the %ld cycles planned", a.lock - a.preset,
        (a.lock - a.preset) * bench.period() * 1e6, START_UP);
  if (a.lock > 0) {
    hold_lock(bench, 300, "after lock");
    const Sample &s = bench.trace.back();
    check(std::fabs(s.f_osc / target - 1) < 1e-3, "oscillator at %.5f GHz, vctrl %.3f V", s.f_osc / 1e9, s.vctrl);
    check(bench.read(ADDR_BAND) == a.band, "band register reads %d", bench.read(ADDR_BAND));
    check(bench.read(ADDR_LOCK_TIME) == a.lock - a.closed, "lock time register reads %d cycles from closing",
          bench.read(ADDR_LOCK_TIME));
    check((bench.read(ADDR_STATUS) & 0x3) == 0x1, "status reads locked, no cal_fail");
  }
}

void case_end_code(int n, double target, int code, const char *name) {
  std::printf("case %s: %.3f GHz at N = %d\n", name, target / 1e9, n);
  Bench bench(target / n);
  Acquisition a = cold_start(bench, n);
  check(a.band == code, "search ends at code %d (band %d)", code, a.band);
  check(a.lock > 0, "loop closed at the end code and locked (edge %ld)", a.lock);
  if (a.lock > 0) {
    hold_lock(bench, 300, "at the end code");
    const Sample &s = bench.trace.back();
    check(std::fabs(s.f_osc / target - 1) < 1e-3 && s.vctrl > plant_tt::vctrl_low_v &&
              s.vctrl < plant_tt::vctrl_high_v,
          "oscillator at %.5f GHz, vctrl %.3f V inside the window", s.f_osc / 1e9, s.vctrl);
  }
  check(!bench.trace.back().cal_fail, "no cal_fail");
}

void case_beyond_top(bool auto_relock) {
  const int n = 13;
  const double target = 5.40e9;
  std::printf("case beyond the top band: %.3f GHz at N = %d, auto_relock %d\n", target / 1e9, n, auto_relock);
  Bench bench(target / n);
  if (!auto_relock) bench.write(ADDR_CONTROL, 0x2);
  Acquisition a = cold_start(bench, n);
  check(a.band == 127 && a.lock < 0, "search ends at code 127 and no lock (band %d)", a.band);
  long closed = a.closed;
  for (long attempt = 0; closed > 0; attempt++) {
    const long fail = bench.first(closed, [](const Sample &s) { return s.cal_fail; });
    if (attempt == 0) {
      check(fail == closed + TIMEOUT, "cal_fail %ld cycles after closing", fail - closed);
    } else {
      check(fail < 0 || fail <= closed, "cal_fail held through retry %ld", attempt);
    }
    const long timeout = closed + TIMEOUT;
    bench.run(std::max(0L, timeout + REPEAT_PRESET + SEARCH + TIMEOUT + 4 - bench.now()));
    const long reopened = bench.first(timeout, [](const Sample &s) { return s.out.vc_preset; });
    const long retries = (bench.read(ADDR_STATUS) >> 4) & 3;
    if (!auto_relock || attempt == MOST_RETRIES) {
      bench.run(2000);
      const long again = bench.first(timeout, [](const Sample &s) { return s.out.vc_preset; });
      check(again < 0, "stopped after %ld retries: no preset in the next %ld cycles", attempt,
            bench.now() - timeout);
      check(bench.trace.back().cal_fail && !bench.trace.back().locked, "cal_fail held, not locked");
      check(retries == attempt, "retries register reads %ld", retries);
      break;
    }
    check(reopened == timeout, "retry %ld: vc_preset rises at the time-out (edge %ld)", attempt + 1, reopened);
    if (reopened != timeout) break;
    Acquisition retry = acquire(bench, reopened, REPEAT_PRESET);
    check(retry.band == 127 && retry.lock < 0, "retry %ld ends at code 127 without lock", attempt + 1);
    closed = retry.closed;
  }
}

// Reference for a trial band that slips a whole number of periods by the end of its count
double find_slip_reference(int n, int slips) {
  const double f64 = plant_tt::f_band(64);
  for (double ratio = 1.0 + 0.045 * slips; ratio < 1.0 + 0.09 * slips; ratio += 0.0002) {
    const double f_ref = f64 * ratio / n;
    Bench probe(f_ref);
    if (n != 13) probe.write(ADDR_DIVIDE, n - 10);
    probe.run(FIRST_PRESET + TRIAL + 2);
    const long start = probe.release + FIRST_PRESET;
    const SearchResult first = check_search(probe, start);
    const int lost = probe.trace[start + SETTLE + COUNT].lost_ref_edges - probe.trace[start].lost_ref_edges;
    if (first.last_flag[0] == 1 && first.final_empty[0] && lost == slips) return f_ref;
  }
  return 0;
}

void case_slip(int slips) {
  const int n = 10;
  std::printf("case first trial lagging by %d reference period%s, N = %d\n", slips, slips > 1 ? "s" : "", n);
  const double f_ref = find_slip_reference(n, slips);
  check(f_ref > 0, "reference found for the slip (%.4f MHz)", f_ref / 1e6);
  if (f_ref <= 0) return;
  Bench bench(f_ref);
  Acquisition a = cold_start(bench, n);
  const long start = a.search;
  const int lost = bench.trace[start + SETTLE + COUNT].lost_ref_edges - bench.trace[start].lost_ref_edges;
  check(a.found.final_empty[0] && a.found.last_flag[0] == 1 && lost == slips,
        "first trial: late flags, %d slipped reference edge%s, no flag at its last comparison", lost,
        lost > 1 ? "s" : "");
  check(bench.trace[start + TRIAL].out.band >= 64, "bit 6 kept: the slow trial read slow (band %d after it)",
        bench.trace[start + TRIAL].out.band);
  const double target = n * f_ref;
  check(std::fabs(band_error(a.band, target)) <= 0.024, "band %d within 2.4%% of %.4f GHz (%.2f%%)", a.band,
        target / 1e9, 100 * band_error(a.band, target));
  check(a.lock > 0, "locked (edge %ld)", a.lock);
}

void case_step_n() {
  std::printf("case N stepped from 10 to 13 after lock\n");
  Bench bench(plant_tt::f_ref_hz);
  Acquisition a = cold_start(bench, 10);
  check(a.lock > 0, "locked at N = 10 (band %d)", a.band);
  if (a.lock < 0) return;
  bench.run(50);

  // Same N again changes nothing
  bench.write(ADDR_DIVIDE, 0);
  hold_lock(bench, 50, "after a write of the same N");

  const long write = bench.now();
  bench.write(ADDR_DIVIDE, 3);
  const Sample &s = bench.trace[write];
  check(!s.locked && s.out.vc_preset && !s.out.cp_en && s.out.pfd_rst && s.out.div_n == 3,
        "the write clears locked, raises vc_preset, opens the loop and sets div_n on its own edge");
  Acquisition b = acquire(bench, write, REPEAT_PRESET);
  const double target = 13 * plant_tt::f_ref_hz;
  check(b.lock > 0, "relocked at N = 13, band %d (%.2f%% at vmid)", b.band, 100 * band_error(b.band, target));
  if (b.lock > 0) hold_lock(bench, 200, "at N = 13");
}

void case_jump() {
  const int n = 12;
  std::printf("case reference jump of 3%% after lock at N = %d\n", n);
  Bench bench(plant_tt::f_ref_hz);
  Acquisition a = cold_start(bench, n);
  check(a.lock > 0, "locked (band %d)", a.band);
  if (a.lock < 0) return;
  bench.run(100);
  const long jump = bench.now();
  bench.plant.f_ref_hz *= 1.03;
  bench.run(40);
  const long lost = bench.first(jump, [](const Sample &s) { return !s.locked; });
  const long predicted = expected_loss(bench, a.closed, jump, bench.now());
  check(lost > 0 && lost == predicted, "lock lost at edge %ld, %ld cycles after the jump (predicted %ld)", lost,
        lost - jump, predicted);
  if (lost < 0) return;
  check((bench.read(ADDR_STATUS) & 0x4) && bench.read(ADDR_LOSSES) == 1, "lost_lock set, loss count 1");
  check(bench.trace[lost].out.vc_preset && !bench.trace[lost].out.cp_en,
        "auto_relock raises vc_preset on the same edge");
  Acquisition b = acquire(bench, lost, REPEAT_PRESET);
  const double target = n * bench.plant.f_ref_hz;
  check(b.lock > 0 && std::fabs(band_error(b.band, target)) <= 0.024, "relocked at band %d (%.2f%% at vmid)",
        b.band, 100 * band_error(b.band, target));
  bench.write(ADDR_STATUS, 0x4);
  check(!(bench.read(ADDR_STATUS) & 0x4), "lost_lock cleared by a write");
}

void case_loss_window() {
  const int n = 12;
  std::printf("case forced flags after lock: 4 of any 16 cycles lose lock\n");
  Bench bench(plant_tt::f_ref_hz);
  bench.write(ADDR_CONTROL, 0x0);
  Acquisition a = cold_start(bench, n);
  check(a.lock > 0, "locked (band %d)", a.band);
  if (a.lock < 0) return;
  bench.run(40);

  // Four flags spread over 17 cycles
  long base = bench.now() + 2;
  for (long offset : {0L, 5L, 11L, 16L}) bench.forced_early.insert(base + offset);
  bench.run(40);
  check(bench.first(base, [](const Sample &s) { return !s.locked; }) < 0,
        "flags at +0, +5, +11 and +16 (at most 3 in any 16) keep lock");

  // Four flags within 16 cycles
  base = bench.now() + 2;
  for (long offset : {0L, 5L, 10L, 15L}) bench.forced_early.insert(base + offset);
  bench.run(40);
  const long lost = bench.first(base, [](const Sample &s) { return !s.locked; });
  check(lost == base + 15 + LATENCY + 1, "flags at +0, +5, +10 and +15 lose lock at edge %ld (expected %ld)", lost,
        base + 15 + LATENCY + 1);
  if (lost < 0) return;

  // Without auto_relock the loop stays closed and locks again
  check(!bench.trace[lost].out.vc_preset && bench.trace[lost].out.cp_en, "loop stays closed without auto_relock");
  bench.run(TIMEOUT);
  const long relock = bench.first(lost, [](const Sample &s) { return s.locked; });
  const long predicted = expected_lock(bench, lost);
  check(relock > 0 && relock == predicted, "lock declared again at edge %ld, %ld cycles after the loss (predicted %ld)",
        relock, relock - lost, predicted);
}

// Comparator read as the logic reads it: dd_out with the chop swap undone
bool reads_above(const Plant &plant, int phase, int code, bool chop) {
  const double shift = chop ? -plant.comparator_offset_pct : plant.comparator_offset_pct;
  const double seen = plant.duty_pct(phase, code) - 50.0 + shift;
  const bool out = chop ? (seen < 0) : (seen > 0);
  return out != chop;
}

// Duty calibration of one phase replayed on the plant's static duty and comparator
struct Replay {
  std::vector<int> trials;  // code held in each decision of the phase
  int results[2] = {0, 0};
  int mean = 0;
  int code = 0;
};

Replay replay_phase(const Plant &plant, int phase) {
  Replay replay;
  for (int chop = 0; chop < 2; chop++) {
    int code = 0;
    for (int bit = DUTY_BITS - 1; bit >= 0; bit--) {
      const int trial = code | (1 << bit);
      replay.trials.push_back(trial);
      if (!reads_above(plant, phase, trial, chop)) code = trial;
    }
    replay.results[chop] = code;
  }

  // Mean with half a code added, then one confirming decision in each chop state
  replay.mean = std::min(TRIM_TOP, (replay.results[0] + replay.results[1] + 2) / 2);
  replay.trials.push_back(replay.mean);
  replay.trials.push_back(replay.mean);
  const bool above_low = reads_above(plant, phase, replay.mean, false);
  const bool above_high = reads_above(plant, phase, replay.mean, true);
  replay.code = replay.mean;
  if (above_low && above_high) replay.code = std::max(0, replay.mean - 1);
  if (!above_low && !above_high) replay.code = std::min(TRIM_TOP, replay.mean + 1);
  return replay;
}

void case_duty(const char *name, const std::array<double, 8> &offsets, double comparator_pct) {
  const int n = 13;
  std::printf("case duty offsets on every phase (%s), comparator offset %+.2f%% flipping with chop\n", name,
              comparator_pct);
  Bench bench(plant_tt::f_ref_hz);
  bench.plant.duty_offset_pct = offsets;
  bench.plant.comparator_offset_pct = comparator_pct;
  Acquisition a = cold_start(bench, n);
  check(a.lock > 0, "locked (band %d)", a.band);
  if (a.lock < 0) return;
  const long start = a.lock + 1;
  const long length = 8 * DUTY_DECISIONS * DUTY_WAIT;
  bench.run(start + length + 40 - bench.now());

  std::array<Replay, 8> replays;
  for (int k = 0; k < 8; k++) replays[k] = replay_phase(bench.plant, k);

  // Phase, chop and trial codes against the replay
  bool timing_ok = true;
  bool thermometer = true;
  long wrong_trial = -1;
  for (long k = start; k < start + length; k++) {
    const long decision = (k - start) / DUTY_WAIT;
    const int phase = static_cast<int>(decision / DUTY_DECISIONS);
    const long step = decision % DUTY_DECISIONS;
    const bool chop = (step >= DUTY_BITS && step < 2 * DUTY_BITS) || step == 2 * DUTY_BITS + 1;
    const Sample &s = bench.trace[k];
    if (s.out.dd_sel != phase || s.out.dd_chop != chop || !s.locked) timing_ok = false;
    if ((k - start) % DUTY_WAIT != 0 && s.out.trim_n != bench.trace[k - 1].out.trim_n) timing_ok = false;
    for (int p = 0; p < 8; p++) thermometer = thermometer && trim_code(s.out.trim_n[p]) >= 0;
    if (wrong_trial < 0 && trim_code(s.out.trim_n[phase]) != replays[phase].trials[step]) wrong_trial = k;
  }
  check(timing_ok, "phases 0 to 7 in turn, chop low then high, then the mean in both, each code held %ld cycles",
        DUTY_WAIT);
  check(thermometer, "every phase's cells a thermometer from th1n throughout");
  check(wrong_trial < 0, "each trial code as the replay sets it (first difference at edge %ld)", wrong_trial);
  check(bench.trace[start + length].out.trim_n == bench.trace.back().out.trim_n,
        "trims final %ld cycles after the calibration starts, one cycle after lock", length);
  check((bench.read(ADDR_STATUS) & 0x8) != 0, "duty_done set");

  // Each trim against the replay and the best code
  int nearest = 0;
  for (int k = 0; k < 8; k++) {
    const Replay &replay = replays[k];
    const double best = buffer::trim_mid_code - offsets[k] / buffer::trim_step_pct;
    const int code = trim_code(bench.trace.back().out.trim_n[k]);
    const int low = std::clamp(static_cast<int>(std::floor(best)), 0, TRIM_TOP);
    const int high = std::clamp(static_cast<int>(std::ceil(best)), 0, TRIM_TOP);
    nearest += (code == std::clamp(static_cast<int>(std::lround(best)), 0, TRIM_TOP));
    const double error = bench.plant.duty_pct(k, code) - 50.0;
    check(code == replay.code, "phase %d: trim %d, chop results %d and %d, mean %d confirmed as %d", k, code,
          replay.results[0], replay.results[1], replay.mean, replay.code);
    if (best < 0 || best > TRIM_TOP) {
      check(code == (best < 0 ? 0 : TRIM_TOP), "phase %d: best %.2f beyond the range, trim saturates at %d", k,
            best, code);
    } else {
      check(code == low || code == high, "phase %d: trim %d next to the best %.2f, duty %.3f%% (%+.2f steps)", k,
            code, best, 50.0 + error, error / buffer::trim_step_pct);
    }
    check(bench.read(ADDR_TRIM0 + k) == code, "phase %d trim register reads %d", k, bench.read(ADDR_TRIM0 + k));
  }
  std::printf("  %d of 8 phases at the nearest code\n", nearest);
}

void case_duty_abort() {
  const int n = 12;
  std::printf("case lock lost while phase 1 is under calibration\n");
  Bench bench(plant_tt::f_ref_hz);
  bench.plant.duty_offset_pct = {1.3, -2.2, 0, 0, 0, 0, 0, 0};
  bench.write(ADDR_TRIM0 + 1, 5);
  Acquisition a = cold_start(bench, n);
  check(a.lock > 0, "locked (band %d)", a.band);
  if (a.lock < 0) return;

  // Jump the reference in the third decision of phase 1
  const long phase_one = a.lock + 1 + DUTY_DECISIONS * DUTY_WAIT;
  bench.run(phase_one + 2 * DUTY_WAIT + 40 - bench.now());
  const long jump = bench.now();
  const int calibrated = trim_code(bench.trace[jump - 1].out.trim_n[0]);
  const int trial = trim_code(bench.trace[jump - 1].out.trim_n[1]);
  check(bench.trace[jump - 1].out.dd_sel == 1 && trial != 5 && trial != buffer::trim_mid_code,
        "phase 1 under calibration at edge %ld, trial code %d", jump, trial);
  bench.plant.f_ref_hz *= 1.03;
  bench.run(40);
  const long lost = bench.first(jump, [](const Sample &s) { return !s.locked; });
  check(lost > 0, "lock lost at edge %ld", lost);
  if (lost < 0) return;
  const Controls &out = bench.trace[lost].out;
  check(trim_code(out.trim_n[1]) == 5 && !out.dd_chop,
        "phase 1 back to its written code 5 and chop low on the loss edge (code %d)", trim_code(out.trim_n[1]));
  check(trim_code(out.trim_n[0]) == calibrated, "phase 0 keeps its calibrated code %d", calibrated);
  check(!(bench.read(ADDR_STATUS) & 0x8), "duty_done clear");
}

// Offsets from a fixed seed, within 5.5% either way
std::array<double, 8> seeded_offsets(uint32_t seed) {
  std::array<double, 8> offsets{};
  for (double &offset : offsets) {
    seed = seed * 1664525u + 1013904223u;
    offset = -5.5 + 11.0 * (seed >> 8) / double(1u << 24);
  }
  return offsets;
}

// Offset that puts a phase's best code at a given code
double offset_for(double best) { return (buffer::trim_mid_code - best) * buffer::trim_step_pct; }

void case_trim_decoder() {
  std::printf("case trim decoder: every code of every phase through the TRIM registers\n");
  Bench bench(plant_tt::f_ref_hz);
  bench.write(ADDR_CONTROL, 0x1);

  // Reset code
  bool reset_ok = true;
  for (long k = 0; k < bench.now(); k++) {
    for (int p = 0; p < 8; p++) reset_ok = reset_ok && bench.trace[k].out.trim_n[p] == buffer::trim_reset_n;
  }
  check(reset_ok, "code 32 on every phase from reset: th4n to th1n low, th7n to th5n and the LSBs high (0x%03x)",
        buffer::trim_reset_n);

  // Known patterns
  check(expected_trim_n(0) == 0x3ff && expected_trim_n(63) == 0x000 && expected_trim_n(32) == 0x387 &&
            expected_trim_n(9) == 0x3f6 && expected_trim_n(46) == 0x301,
        "patterns of codes 0, 63, 32, 9 and 46");

  // Every code on every phase, upper data bits ignored
  int wrong = 0;
  int others_moved = 0;
  int wrong_read = 0;
  for (int p = 0; p < 8; p++) {
    for (int code = 0; code <= TRIM_TOP; code++) {
      const int other = (p + 3) % 8;
      const int before = bench.trace.back().out.trim_n[other];
      bench.write(ADDR_TRIM0 + p, code | 0xc0);
      const Controls &out = bench.trace.back().out;
      if (out.trim_n[p] != expected_trim_n(code) || trim_code(out.trim_n[p]) != code) {
        if (wrong++ < 4) std::printf("  phase %d code %d gives 0x%03x\n", p, code, out.trim_n[p]);
      }
      others_moved += out.trim_n[other] != before;
      wrong_read += bench.read(ADDR_TRIM0 + p) != code;
    }
  }
  check(wrong == 0, "512 writes: each phase's cells and LSBs as its code sets them (%d wrong)", wrong);
  check(others_moved == 0, "a write moves no other phase (%d moved)", others_moved);
  check(wrong_read == 0, "each TRIM register reads its code, bits 7 and 6 dropped (%d wrong)", wrong_read);
}

}  // namespace

int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);

  for (int n = 10; n <= 13; n++) case_lock(n);
  case_end_code(10, 1.710e9, 0, "target reachable only from code 0");
  case_end_code(13, 5.020e9, 127, "target reachable only from code 127");
  case_beyond_top(true);
  case_beyond_top(false);
  case_slip(1);
  case_slip(2);
  case_step_n();
  case_jump();
  case_loss_window();
  case_trim_decoder();
  case_duty_abort();
  case_duty("fixed", {2.1, -3.3, 0.7, -0.2, 4.0, -4.1, 1.45, -1.05}, 0.55);
  case_duty("seed 7", seeded_offsets(7), -0.2);
  case_duty("low end on even phases, top end on odd",
            {offset_for(0.6), offset_for(62.4), offset_for(1.1), offset_for(61.9), offset_for(1.7), offset_for(61.3),
             offset_for(2.3), offset_for(60.7)},
            0.08);
  case_duty("top end on even phases, low end on odd",
            {offset_for(62.2), offset_for(0.8), offset_for(61.6), offset_for(1.4), offset_for(60.9), offset_for(2.0),
             offset_for(62.5), offset_for(0.5)},
            -0.08);
  case_duty("beyond both ends", {7.0, -7.0, 6.6, -6.4, 8.0, -8.0, 6.5, -6.2}, 0.3);

  std::printf("%d checks, %d failed\n", checks, failures);
  std::printf("failures = %d\n", failures);
  return 0;
}
