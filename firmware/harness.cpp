// Bring-up driver against pll_ctrl and the real-number model, one parameter set a run
#include <cinttypes>
#include <cstdarg>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include <verilated.h>

#include "Vharness_top.h"
#include "pll.h"

namespace {

// A driver that never returns is stopped here, by count, so that the run cannot hang.
constexpr uint64_t CASE_CYCLE_LIMIT = 20000;
constexpr uint32_t SETTLE_CYCLES = 100;
constexpr uint32_t AVERAGE_CYCLES = 50;
constexpr double FREQUENCY_TOLERANCE_PCT = 0.2;

VerilatedContext *context;
Vharness_top *top;
std::string current_case;

// bus record and injected faults, cleared for every case
struct Bus {
  uint64_t cycles = 0;
  uint32_t reads = 0;
  uint32_t writes = 0;
  uint32_t status_reads = 0;
  uint64_t waited = 0;
  uint32_t errors = 0;
  int64_t dropped_write = -1;
  int64_t forced_read = -1;
  uint32_t forced_value = 0;
};

Bus bus;

[[noreturn]] void stop_run(const std::string &why)
{
  std::printf("case %s FAIL %s\n", current_case.c_str(), why.c_str());
  std::fflush(stdout);
  std::fprintf(stderr, "harness: %s in case %s; the run stops here\n", why.c_str(),
               current_case.c_str());
  std::exit(2);
}

// time
void step()
{
  if (context->gotFinish()) stop_run("the model finished the simulation");
  if (!top->eventsPending()) stop_run("no events pending");
  context->time(top->nextTimeSlot());
  top->eval();
}

void reference_edge(bool rising)
{
  for (;;) {
    const bool before = top->ref_clk;
    step();
    if (top->ref_clk != before && top->ref_clk == rising) break;
  }
  if (rising && ++bus.cycles > CASE_CYCLE_LIMIT)
    stop_run("ran past " + std::to_string(CASE_CYCLE_LIMIT) + " reference cycles");
}

void run_cycles(uint64_t count)
{
  for (uint64_t k = 0; k < count; k++) reference_edge(true);
}

// APB: setup from a falling edge, access from the next, sampled before the rising edge
uint32_t transfer(bool write, uint32_t offset, uint32_t data, bool &error)
{
  if (offset > 0xFFu) stop_run("offset " + std::to_string(offset) + " outside the APB's 8 bits");
  reference_edge(false);
  top->psel = 1;
  top->penable = 0;
  top->pwrite = write;
  top->paddr = offset;
  top->pwdata = data;
  top->eval();

  reference_edge(false);
  top->penable = 1;
  top->eval();
  if (!top->pready) stop_run("pready low");
  const uint32_t value = top->prdata;
  error = top->pslverr;

  reference_edge(true);
  top->psel = 0;
  top->penable = 0;
  top->pwrite = 0;
  top->eval();
  return value;
}

uint32_t raw_read(uint32_t offset, bool &error)
{
  return transfer(false, offset, 0, error);
}

bool raw_write(uint32_t offset, uint32_t value)
{
  bool error;
  transfer(true, offset, value, error);
  return error;
}

void start_case(const std::string &name)
{
  current_case = name;
  bus = Bus();
  top->ring_scale = 1.0;
  top->ring_force_hz = 0.0;

  // an edge on rst_n, so the asynchronous reset acts at once
  top->rst_n = 1;
  top->eval();
  top->rst_n = 0;
  top->eval();
  run_cycles(3);
  reference_edge(false);
  top->rst_n = 1;
  top->eval();
  bus.cycles = 0;
}

struct Outcome {
  bool pass;
  std::string detail;
};

std::string format(const char *pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char *pattern, ...)
{
  char text[512];
  va_list arguments;
  va_start(arguments, pattern);
  std::vsnprintf(text, sizeof text, pattern, arguments);
  va_end(arguments);
  return text;
}

std::string result_text(pll_result result, const pll_report &report)
{
  return format("%s (%d), state %" PRIu32 ", STATUS 0x%02" PRIx32 ", %" PRIu32 " polls",
                pll_result_name(result), static_cast<int>(result), report.state, report.status,
                report.polls);
}

}  // namespace

// platform
extern "C" uint32_t pll_platform_read(uint32_t offset)
{
  bool error;
  bus.reads++;
  uint32_t value = transfer(false, offset, 0, error);
  if (error) bus.errors++;
  if (offset == PLL_STATUS) bus.status_reads++;
  if (offset == bus.forced_read) value = bus.forced_value;
  return value;
}

extern "C" void pll_platform_write(uint32_t offset, uint32_t value)
{
  bus.writes++;
  if (offset == bus.dropped_write) return;
  bool error;
  transfer(true, offset, value, error);
  if (error) bus.errors++;
}

extern "C" void pll_platform_wait(uint32_t reference_cycles)
{
  bus.waited += reference_cycles;
  run_cycles(reference_cycles);
}

namespace {

// cases
Outcome reset_values()
{
  struct Register {
    const char *name;
    uint32_t offset;
    uint32_t reset;
  };
  const Register registers[] = {{"CTRL", PLL_CTRL, PLL_CTRL_RESET},
                                {"DIVIDE", PLL_DIVIDE, PLL_DIVIDE_RESET},
                                {"BAND", PLL_BAND, PLL_BAND_RESET},
                                {"STATUS", PLL_STATUS, PLL_STATUS_RESET},
                                {"COUNT", PLL_COUNT, PLL_COUNT_RESET}};
  bool pass = true;
  std::string detail;
  for (const Register &entry : registers) {
    bool error;
    const uint32_t value = raw_read(entry.offset, error);
    const bool match = !error && value == entry.reset;
    pass = pass && match;
    detail += format("%s 0x%" PRIx32 "%s ", entry.name, value,
                     match ? "" : format(" (header 0x%" PRIx32 "%s)", entry.reset,
                                         error ? ", PSLVERR" : "").c_str());
  }
  detail += "read after reset";
  return {pass, detail};
}

Outcome lock(uint32_t divide)
{
  pll_report report;
  const pll_result result = pll_bring_up(divide, &report);
  const uint64_t lock_cycles = bus.cycles;
  if (result != PLL_OK) return {false, "driver returned " + result_text(result, report)};

  std::string problems;
  if (report.state != PLL_STATE_LOCKED || (report.status & 0xFu) != (PLL_STATUS_LOCKED | PLL_STATUS_DONE))
    problems += format("STATUS 0x%02" PRIx32 " is not locked and done; ", report.status);
  if (report.band != top->band)
    problems += format("BAND reads %" PRIu32 ", the band output is %u; ", report.band, top->band);
  if (bus.errors != 0) problems += format("%" PRIu32 " bus errors; ", bus.errors);

  // settle, then the ring's mean over whole reference cycles
  run_cycles(SETTLE_CYCLES);
  double sum = 0.0;
  for (uint32_t k = 0; k < AVERAGE_CYCLES; k++) {
    reference_edge(true);
    sum += top->ring_hz;
  }
  const double target_hz = divide * top->reference_hz;
  const double error_pct = 100.0 * (sum / AVERAGE_CYCLES / target_hz - 1.0);
  if (!(std::fabs(error_pct) <= FREQUENCY_TOLERANCE_PCT))
    problems += format("ring %.4f%% off N x fref; ", error_pct);
  if (!(top->vctrl_v >= top->window_bottom && top->vctrl_v <= top->window_top))
    problems += format("vctrl %.3f V outside %.3f to %.3f V; ", top->vctrl_v, top->window_bottom,
                       top->window_top);

  bool error;
  const uint32_t status = raw_read(PLL_STATUS, error);
  if (error || (status & (PLL_STATUS_LOCKED | PLL_STATUS_LOCK_LOST)) != PLL_STATUS_LOCKED)
    problems += format("STATUS 0x%02" PRIx32 " %.1f us later; ", status,
                       (SETTLE_CYCLES + AVERAGE_CYCLES) / top->reference_hz * 1e6);
  const uint32_t count = raw_read(PLL_COUNT, error);
  if (error || count != PLL_COUNT_TARGET) problems += format("COUNT %" PRIu32 " later; ", count);

  const std::string figures =
      format("locked after %" PRIu64 " reference cycles in %" PRIu32 " polls, band %" PRIu32
             ", COUNT %" PRIu32 ", ring %.3f MHz (%+.4f%%), vctrl %.3f V",
             lock_cycles, report.polls, report.band, report.count, sum / AVERAGE_CYCLES / 1e6,
             error_pct, top->vctrl_v);
  if (!problems.empty()) return {false, problems + figures};
  return {true, figures};
}

Outcome refuse(uint32_t divide)
{
  pll_report report;
  const pll_result result = pll_bring_up(divide, &report);
  const bool untouched = bus.reads == 0 && bus.writes == 0 && bus.waited == 0 && bus.cycles == 0;
  const std::string detail =
      format("N %" PRIu32 ": %s (%d), %" PRIu32 " reads, %" PRIu32 " writes, %" PRIu64
             " cycles waited",
             divide, pll_result_name(result), static_cast<int>(result), bus.reads, bus.writes,
             bus.waited);
  return {result == PLL_ERROR_DIVIDE_RANGE && untouched, detail};
}

Outcome divide_pslverr()
{
  const uint32_t kept = 15;
  bool pass = !raw_write(PLL_DIVIDE, kept);
  std::string detail = format("%" PRIu32 " written%s", kept, pass ? "" : " with PSLVERR");
  for (uint32_t refused : {11u, 20u}) {
    bool error;
    const bool refused_by_bus = raw_write(PLL_DIVIDE, refused);
    const uint32_t value = raw_read(PLL_DIVIDE, error);
    pass = pass && refused_by_bus && !error && value == kept;
    detail += format("; %" PRIu32 " %s, N reads %" PRIu32, refused,
                     refused_by_bus ? "refused with PSLVERR" : "taken without PSLVERR", value);
  }
  return {pass, detail};
}

// a write that the platform drops, as a bus that loses it would
Outcome write_lost(uint32_t offset, const char *name, pll_result expected)
{
  bus.dropped_write = offset;
  pll_report report;
  const pll_result result = pll_bring_up(12, &report);

  bool error;
  const uint32_t ctrl = raw_read(PLL_CTRL, error);
  const bool still_off = !error && !(ctrl & PLL_CTRL_ENABLE);
  return {result == expected && still_off,
          format("%s write dropped: %s (%d), CTRL 0x%" PRIx32 " after", name,
                 pll_result_name(result), static_cast<int>(result), ctrl)};
}

Outcome divide_write_lost() { return write_lost(PLL_DIVIDE, "DIVIDE", PLL_ERROR_DIVIDE_READBACK); }
Outcome ctrl_write_lost() { return write_lost(PLL_CTRL, "CTRL", PLL_ERROR_CTRL_READBACK); }

// COUNT read as 28 in lock, which the logic would have called a loss
Outcome count_off()
{
  bus.forced_read = PLL_COUNT;
  bus.forced_value = 28;
  pll_report report;
  const pll_result result = pll_bring_up(16, &report);
  return {result == PLL_ERROR_COUNT && report.state == PLL_STATE_LOCKED && report.count == 28,
          result_text(result, report) + format(", COUNT %" PRIu32, report.count)};
}

Outcome failed_calibration(uint32_t divide, pll_result expected, uint32_t expected_flags)
{
  pll_report report;
  const pll_result result = pll_bring_up(divide, &report);
  const bool pass = result == expected && report.state == PLL_STATE_FAILED &&
                    (report.status & 0xFu) == expected_flags && report.polls < PLL_POLL_LIMIT;
  return {pass, result_text(result, report) + format(", after %" PRIu64 " reference cycles",
                                                     bus.cycles)};
}

// band 7 at the window's top reaches 80% of the target
Outcome too_slow()
{
  const uint32_t divide = 16;
  top->ring_scale = 0.8 * divide * top->reference_hz / top->fastest_hz;
  return failed_calibration(divide, PLL_ERROR_SEARCH_FAILED, PLL_STATUS_FAILED);
}

// a ring held 0.5% fast never locks
Outcome no_lock()
{
  const uint32_t divide = 16;
  top->ring_force_hz = divide * top->reference_hz * 1.005;
  return failed_calibration(divide, PLL_ERROR_NO_LOCK, PLL_STATUS_DONE | PLL_STATUS_FAILED);
}

// The longest bias wait gives the slowest failure, which the poll limit must outlast.
Outcome no_lock_longest_wait()
{
  raw_write(PLL_CTRL, PLL_CTRL_BIAS_WAIT_MASK);
  Outcome outcome = no_lock();
  bool error;
  const uint32_t ctrl = raw_read(PLL_CTRL, error);
  const uint32_t bias_wait = (ctrl & PLL_CTRL_BIAS_WAIT_MASK) >> PLL_CTRL_BIAS_WAIT_SHIFT;
  outcome.pass = outcome.pass && !error && bias_wait == 255;
  outcome.detail += format(", bias wait %" PRIu32 " kept", bias_wait);
  return outcome;
}

Outcome poll_limit()
{
  bus.forced_read = PLL_STATUS;
  bus.forced_value = PLL_STATE_SEARCH << PLL_STATUS_STATE_SHIFT;
  pll_report report;
  const pll_result result = pll_bring_up(19, &report);
  const bool pass = result == PLL_ERROR_TIMEOUT && report.polls == PLL_POLL_LIMIT &&
                    bus.status_reads == PLL_POLL_LIMIT &&
                    bus.waited == uint64_t{PLL_POLL_LIMIT} * PLL_POLL_INTERVAL;
  return {pass, "STATUS stuck in search: " + result_text(result, report) +
                    format(", %" PRIu32 " STATUS reads, %" PRIu64 " cycles waited",
                           bus.status_reads, bus.waited)};
}

struct Case {
  std::string name;
  Outcome (*run)();
};

template <uint32_t N> Outcome lock_at() { return lock(N); }
template <uint32_t N> Outcome refuse_at() { return refuse(N); }

const std::vector<Case> &cases()
{
  static const std::vector<Case> list = {
      {"reset_values", reset_values},
      {"n12", lock_at<12>}, {"n13", lock_at<13>}, {"n14", lock_at<14>}, {"n15", lock_at<15>},
      {"n16", lock_at<16>}, {"n17", lock_at<17>}, {"n18", lock_at<18>}, {"n19", lock_at<19>},
      {"refuse_n11", refuse_at<11>}, {"refuse_n20", refuse_at<20>},
      // 44 is 0x2C, whose low five bits read 12
      {"refuse_n44", refuse_at<44>},
      {"divide_pslverr", divide_pslverr},
      {"divide_write_lost", divide_write_lost},
      {"ctrl_write_lost", ctrl_write_lost},
      {"count_off", count_off},
      {"too_slow", too_slow},
      {"no_lock", no_lock},
      {"no_lock_longest_wait", no_lock_longest_wait},
      {"poll_limit", poll_limit},
  };
  return list;
}

const Case *find_case(const std::string &name)
{
  for (const Case &entry : cases())
    if (entry.name == name) return &entry;
  return nullptr;
}

}  // namespace

int main(int argc, char **argv)
{
  std::vector<const Case *> selected;
  for (int k = 1; k < argc; k++) {
    if (argv[k][0] == '+') continue;
    const Case *entry = find_case(argv[k]);
    if (!entry) {
      std::fprintf(stderr, "harness: unknown case '%s'\n", argv[k]);
      return 2;
    }
    selected.push_back(entry);
  }
  if (selected.empty()) {
    std::fprintf(stderr, "harness: name at least one case after +params=FILE\n");
    return 2;
  }

  context = new VerilatedContext;
  context->threads(1);
  context->commandArgs(argc, argv);
  top = new Vharness_top{context, "harness"};
  top->rst_n = 0;
  top->ring_scale = 1.0;
  top->ring_force_hz = 0.0;
  top->eval();

  int failed = 0;
  for (const Case *entry : selected) {
    start_case(entry->name);
    const Outcome outcome = entry->run();
    if (!outcome.pass) failed++;
    std::printf("case %s %s %s\n", entry->name.c_str(), outcome.pass ? "PASS" : "FAIL",
                outcome.detail.c_str());
    std::fflush(stdout);
  }
  std::printf("summary cases=%zu failed=%d\n", selected.size(), failed);

  top->final();
  delete top;
  delete context;
  return 0;
}
