#include <array>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vdwa_core.h"
#include "Vdwa_core___024root.h"
#include "verilated.h"

namespace {

constexpr int UNITS = 7;
constexpr int REPORTED_MISMATCHES = 20;

using UnitSet = std::array<bool, UNITS>;

uint8_t word_of(const UnitSet &units) {
  uint8_t word = 0;
  for (int unit = 0; unit < UNITS; unit++)
    if (units[unit]) word |= static_cast<uint8_t>(1u << unit);
  return word;
}

uint8_t thermometer_input(int code) { return static_cast<uint8_t>((1u << code) - 1u); }

// REFERENCE
// Holds the pointer as a unit index and walks the unit list for each select word.
// dout and pointer are -1 until the first falling edge
struct Expected {
  int dout;
  int pointer;
  uint8_t sel1;
  uint8_t sel2;
};

class Reference {
 public:
  // Outputs with these inputs held, from the state that the last falling edge left
  Expected settled(uint8_t therm, bool reset) const {
    int code = reset ? reset_code() : count(therm);
    int first = reset ? 0 : pointer;  // reset selects from unit 0 whatever the pointer
    UnitSet rotated{};
    UnitSet lowest{};
    for (int unit = 0; unit < code; unit++) {
      rotated[(first + unit) % UNITS] = true;
      lowest[unit] = true;
    }
    return {dout, known ? pointer : -1, word_of(rotated), word_of(lowest)};
  }

  void fall(uint8_t therm, bool reset) {
    int code = reset ? reset_code() : count(therm);
    pointer = reset ? 0 : (pointer + code) % UNITS;
    dout = code;
    known = true;
  }

 private:
  static int count(uint8_t therm) {
    int code = 0;
    for (int line = 0; line < UNITS; line++)
      if (therm & (1u << line)) code++;
    return code;
  }

  // Reset alternates codes 3 and 4, starting at 3 when the last code is not 3
  int reset_code() const { return (dout == 3) ? 4 : 3; }

  int pointer = 0;
  int dout = -1;
  bool known = false;
};

// BENCH
class Bench {
 public:
  explicit Bench(VerilatedContext *context) : dut(new Vdwa_core{context}) {
    dut->clk = 1;
    dut->rst_n = 0;
    dut->therm = 0;
    dut->eval();
  }

  ~Bench() { dut->final(); }

  // Inputs change while the clock is high, half a period away from the active falling edge.
  // sel1 and sel2 are read just before that edge, where the DAC units register them, and
  // every output again after both edges.
  void cycle(uint8_t therm, bool reset = false) {
    dut->therm = therm;
    dut->rst_n = reset ? 0 : 1;
    dut->eval();
    compare(reference.settled(therm, reset), therm, reset, "before the falling");
    history.push_back(dut->sel1);

    reference.fall(therm, reset);
    dut->clk = 0;
    dut->eval();
    Expected after = reference.settled(therm, reset);
    compare(after, therm, reset, "after the falling");

    dut->clk = 1;
    dut->eval();
    compare(after, therm, reset, "after the rising");
    cycles++;
  }

  void code(int value, int repeat = 1) {
    for (int count = 0; count < repeat; count++) cycle(thermometer_input(value));
  }

  void reset(int length = 2) {
    for (int count = 0; count < length; count++) cycle(0, true);
  }

  // Every window of 7 cycles at a constant code k must use each unit exactly k times.
  void check_rotation(size_t first, size_t last, int code) {
    for (size_t start = first; start + UNITS <= last; start++) {
      std::array<int, UNITS> uses{};
      for (size_t index = start; index < start + UNITS; index++)
        for (int unit = 0; unit < UNITS; unit++)
          if (history[index] & (1u << unit)) uses[unit]++;

      bool even = true;
      for (int unit = 0; unit < UNITS; unit++) even = even && uses[unit] == code;
      checks++;
      if (!even) {
        failures++;
        if (failures <= REPORTED_MISMATCHES)
          std::printf("mismatch in %s, cycle %zu: rotation window at code %d uses units %d %d %d %d %d %d %d\n",
                      group.c_str(), start, code, uses[0], uses[1], uses[2], uses[3], uses[4], uses[5], uses[6]);
      }
    }
  }

  void begin(const char *name) {
    group = name;
    group_checks = checks;
    group_failures = failures;
  }

  void end() {
    std::printf("%-10s %8ld checks %6ld failures\n", group.c_str(), checks - group_checks, failures - group_failures);
  }

  size_t cycles = 0;
  long checks = 0;
  long failures = 0;
  std::vector<uint8_t> history;

 private:
  void compare(const Expected &expected, uint8_t therm, bool reset, const char *edge) {
    const int outputs[4][2] = {{dut->dout, expected.dout},
                               {dut->rootp->dwa_core__DOT__ptr, expected.pointer},
                               {dut->sel1, expected.sel1},
                               {dut->sel2, expected.sel2}};
    const char *names[4] = {"dout", "ptr", "sel1", "sel2"};
    for (int output = 0; output < 4; output++) {
      if (outputs[output][1] < 0) continue;
      checks++;
      if (outputs[output][0] == outputs[output][1]) continue;
      failures++;
      if (failures <= REPORTED_MISMATCHES)
        std::printf("mismatch in %s, cycle %zu %s edge: therm 0x%02x reset %d %s 0x%02x expected 0x%02x\n",
                    group.c_str(), cycles, edge, therm, reset ? 1 : 0, names[output], outputs[output][0],
                    outputs[output][1]);
    }
  }

  std::unique_ptr<Vdwa_core> dut;
  Reference reference;
  std::string group;
  long group_checks = 0;
  long group_failures = 0;
};

}  // namespace

int main(int argc, char **argv) {
  auto context = std::make_unique<VerilatedContext>();
  context->commandArgs(argc, argv);
  Bench bench(context.get());

  // EVERY CODE FROM EVERY POINTER
  // Code 1 after the code under test shows the pointer that it left.
  bench.begin("pairs");
  for (int pointer = 0; pointer < UNITS; pointer++)
    for (int code = 0; code <= UNITS; code++) {
      bench.reset();
      bench.code(pointer);
      bench.code(code);
      bench.code(1);
    }
  bench.end();

  // POINTER WRAP
  bench.begin("wrap");
  bench.reset();
  bench.code(6);
  bench.code(1);
  bench.code(1);
  for (int pointer = 0; pointer < UNITS; pointer++) {
    bench.reset();
    bench.code(pointer);
    bench.code(UNITS - pointer);
    bench.code(UNITS, 3);
    bench.code(2);
  }
  bench.reset();
  for (int turn = 0; turn < 3 * UNITS; turn++) {
    bench.code(6);
    bench.code(1);
    bench.code(5);
    bench.code(4);
  }
  bench.end();

  // LONG RUNS OF CODES 0 AND 7
  bench.begin("runs");
  bench.reset();
  bench.code(0, 100);
  bench.code(7, 100);
  bench.code(3);
  bench.code(0, 100);
  bench.code(1);
  bench.code(7, 100);
  bench.code(1);
  bench.end();

  // BUBBLES
  // Every input pattern, thermometer or not, from every pointer.
  bench.begin("bubbles");
  for (int pointer = 0; pointer < UNITS; pointer++)
    for (int pattern = 0; pattern < (1 << UNITS); pattern++) {
      bench.reset();
      bench.code(pointer);
      bench.cycle(static_cast<uint8_t>(pattern));
      bench.code(1);
    }
  bench.reset();
  for (int pattern = 0; pattern < (1 << UNITS); pattern++) bench.cycle(static_cast<uint8_t>(pattern));
  bench.end();

  // DWA ROTATION
  // Independent of the reference: constant code k after reset, from unit 0 and from every pointer.
  bench.begin("rotation");
  for (int pointer = 0; pointer < UNITS; pointer++)
    for (int code = 0; code <= UNITS; code++) {
      bench.reset();
      if (pointer > 0) bench.code(pointer);
      size_t first = bench.history.size();
      bench.code(code, 3 * UNITS);
      bench.check_rotation(first, bench.history.size(), code);
    }
  bench.end();

  // RANDOM CODES
  // Raw mt19937 words keep the sequence the same with every C++ library.
  std::mt19937 random(12345);
  bench.begin("random");
  bench.reset();
  for (int count = 0; count < 100000; count++) {
    uint32_t word = random();
    if (word & 0x80u)
      bench.cycle(static_cast<uint8_t>(word & 0x7fu));
    else
      bench.code(static_cast<int>((word >> 8) % (UNITS + 1)));
  }
  bench.end();

  // RESET IN MID-RUN
  // Reset of one to four cycles at uneven points, with random inputs held on therm, and after
  // codes 3 and 4 so that both phases of the alternation are entered.
  bench.begin("reset");
  bench.reset();
  const int starts[] = {1, 2, 7, 50, 333, 1000, 1001, 2500, 4999};
  int next = 0;
  for (int count = 0; count < 5000; count++) {
    if (next < static_cast<int>(sizeof(starts) / sizeof(starts[0])) && count == starts[next]) {
      int length = 1 + next % 4;
      for (int hold = 0; hold < length; hold++) bench.cycle(static_cast<uint8_t>(random() & 0x7fu), true);
      next++;
    }
    bench.cycle(static_cast<uint8_t>(random() & 0x7fu));
  }
  for (int code = 0; code <= UNITS; code++) {
    bench.code(code);
    bench.reset(1);
    bench.code(code);
    bench.reset(3);
    bench.code(code);
  }
  bench.end();

  // RESULT
  std::printf("checks = %ld\n", bench.checks);
  std::printf("failures = %ld\n", bench.failures);
  if (bench.checks == 0) {
    std::printf("no check was made\n");
    return 2;
  }
  return 0;
}
