// Self-checking Verilator testbench of the wake-up sequencer
#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <stdexcept>
#include <string>

#include "Vumara_seq.h"
#include "verilated.h"

namespace {

// wake-up edges, counted from the release of pd
constexpr int BIAS_EDGE = 2;
constexpr int CORE_EDGE = BIAS_EDGE + 8;
constexpr int READY_EDGE = CORE_EDGE + 18;

// One cycle is 20 ticks. clk falls at phase 0 and rises at phase 10, and pd never
// changes on either edge, because the model has no answer for a release that races
// the clock.
constexpr long CYCLE = 20;
constexpr long HALF = CYCLE / 2;

constexpr long PULSE_OFFSETS = 36;
constexpr long RANDOM_CYCLES = 200000;
constexpr long PRINTED_MISMATCHES = 100;

bool on_edge(long tick) {
    return tick % HALF == 0;
}

class Model {
public:
    void set_pd(bool value) {
        pd = value;
        if (pd)
            edges = 0;
    }

    void rising_edge() {
        if (!pd && edges < READY_EDGE)
            edges++;
    }

    bool bias_en() const { return !pd && edges >= BIAS_EDGE; }
    bool core_en() const { return !pd && edges >= CORE_EDGE; }
    bool ready() const { return !pd && edges >= READY_EDGE; }

private:
    bool pd = true;
    int edges = 0;
};

struct Totals {
    long cases = 0;
    long checks = 0;
    long failures = 0;
};

Totals totals;

// One case runs on a fresh sequencer whose flip-flops start at random values. pd is
// high from tick 0, so every case begins with a reset.
class Bench {
public:
    Bench(std::string name, uint32_t seed) : name(std::move(name)), context(new VerilatedContext) {
        context->randReset(2);
        context->randSeed(seed);
        dut.reset(new Vumara_seq(context.get(), "dut"));
        dut->clk = 0;
        dut->pd = 0;
        dut->eval();

        // Verilator takes no rising edge from a pd that is already high at the first eval,
        // so pd is raised at tick 0 instead. This stands in for the level-sensitive clear of
        // the flip-flop cells, which holds for as long as pd is high.
        dut->pd = 1;
        dut->eval();
        check("start");
        totals.cases++;
    }

    ~Bench() { dut->final(); }

    long now() const { return tick; }
    bool pd() const { return dut->pd; }
    bool ready() const { return model.ready(); }

    void advance(long ticks) {
        for (long step = 0; step < ticks; step++) {
            tick++;
            if (tick % CYCLE == 0) {
                dut->clk = 0;
                dut->eval();
                check("falling clk");
            } else if (tick % CYCLE == HALF) {
                dut->clk = 1;
                dut->eval();
                model.rising_edge();
                check("rising clk");
            }
        }
    }

    void advance_to(long target) {
        if (target < tick)
            throw std::logic_error(name + ": stimulus goes back in time");
        advance(target - tick);
    }

    void set_pd(bool value) {
        if (on_edge(tick))
            throw std::logic_error(name + ": pd change on a clock edge at tick " + std::to_string(tick));
        if (value == pd())
            return;
        dut->pd = value;
        dut->eval();
        model.set_pd(value);
        check(value ? "pd rise" : "pd fall");
    }

    void pulse_at(long start, long width) {
        advance_to(start);
        set_pd(true);
        advance(width);
        set_pd(false);
    }

private:
    void check(const char* event) {
        totals.checks++;
        const bool bias_ok = dut->bias_en == model.bias_en();
        const bool core_ok = dut->core_en == model.core_en();
        const bool ready_ok = dut->ready == model.ready();
        if (bias_ok && core_ok && ready_ok)
            return;

        totals.failures++;
        if (totals.failures > PRINTED_MISMATCHES)
            return;
        std::string what;
        if (!bias_ok)
            what += " bias_en=" + std::to_string(dut->bias_en);
        if (!core_ok)
            what += " core_en=" + std::to_string(dut->core_en);
        if (!ready_ok)
            what += " ready=" + std::to_string(dut->ready);
        std::printf("mismatch: %s, cycle %ld phase %ld, after %s:%s, expected %d%d%d (bias_en core_en ready)\n",
                    name.c_str(), tick / CYCLE, tick % CYCLE, event, what.c_str(), model.bias_en(),
                    model.core_en(), model.ready());
        if (totals.failures == PRINTED_MISMATCHES)
            std::printf("further mismatches are counted, not printed\n");
    }

    std::string name;
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vumara_seq> dut;
    Model model;
    long tick = 0;
};

long cycle_start(long cycle) {
    return cycle * CYCLE;
}

// pd release in cycle 4, in the low and the high half of the clock
constexpr long RELEASE_CYCLE = 4;
constexpr long RELEASE_PHASES[] = {3, 14};

void clean_wakeup() {
    for (long phase : RELEASE_PHASES) {
        Bench bench("clean wake-up, release at phase " + std::to_string(phase), 1);
        bench.advance_to(cycle_start(RELEASE_CYCLE) + phase);
        bench.set_pd(false);
        bench.advance((READY_EDGE + 10) * CYCLE);
    }
}

// held in reset from tick 0 for several lengths, then woken, reset again and woken
void held_reset() {
    const long holds[] = {5, 15, CYCLE + 3, 3 * CYCLE + 7, 100 * CYCLE + 13};
    uint32_t seed = 10;
    for (long hold : holds) {
        Bench bench("reset held " + std::to_string(hold) + " ticks", seed++);
        bench.advance(hold);
        bench.set_pd(false);
        bench.advance((READY_EDGE + 5) * CYCLE);
        bench.set_pd(true);
        bench.advance(50 * CYCLE);
        bench.set_pd(false);
        bench.advance((READY_EDGE + 5) * CYCLE);
    }
}

// Pulses of 2.3 cycles from 0 to 35 cycles after the release, at six phases.
// The release after each pulse runs through ready again.
void pulses_during_wakeup() {
    const long delays[] = {2, 5, 8, 12, 15, 18};
    uint32_t seed = 100;
    for (long release_phase : RELEASE_PHASES) {
        for (long offset = 0; offset < PULSE_OFFSETS; offset++) {
            for (long delay : delays) {
                const long release = cycle_start(RELEASE_CYCLE) + release_phase;
                Bench bench("pulse " + std::to_string(offset) + " cycles and " + std::to_string(delay) +
                                " ticks after release at phase " + std::to_string(release_phase),
                            seed++);
                bench.advance_to(release);
                bench.set_pd(false);
                bench.pulse_at(release + offset * CYCLE + delay, 2 * CYCLE + 6);
                bench.advance((READY_EDGE + 5) * CYCLE);
            }
        }
    }
}

// Pulses shorter than a cycle: inside the low half, inside the high half, across the
// rising edge, across the falling edge and across both.
void short_pulses() {
    struct Pulse {
        long phase;
        long width;
    };
    const Pulse pulses[] = {{1, 1}, {2, 7}, {5, 3}, {11, 1}, {12, 7}, {15, 3}, {7, 6}, {17, 6}, {1, 18}, {13, 19}};
    const long release = cycle_start(RELEASE_CYCLE) + 3;
    uint32_t seed = 1000;
    for (long offset = 0; offset < PULSE_OFFSETS; offset++) {
        for (const Pulse& pulse : pulses) {
            const long start = cycle_start(RELEASE_CYCLE + offset) + pulse.phase;
            if (start <= release)
                continue;
            Bench bench("short pulse of " + std::to_string(pulse.width) + " ticks at phase " +
                            std::to_string(pulse.phase) + ", " + std::to_string(offset) + " cycles after release",
                        seed++);
            bench.advance_to(release);
            bench.set_pd(false);
            bench.pulse_at(start, pulse.width);
            bench.advance((READY_EDGE + 5) * CYCLE);
        }
    }
}

// Random pd activity. Half the low stretches are long enough to reach ready, and half
// the high stretches are shorter than a cycle.
long random_ticks(std::mt19937& generator, long short_max, long long_max) {
    const long limit = generator() % 2 ? short_max : long_max;
    return 1 + static_cast<long>(generator() % static_cast<uint32_t>(limit));
}

void random_activity(uint32_t seed) {
    std::mt19937 generator(seed);
    Bench bench("random pd, seed " + std::to_string(seed), seed);
    const long end = RANDOM_CYCLES * CYCLE;
    long pulses = 0;
    long readies = 0;
    while (bench.now() < end) {
        const bool was_ready = bench.ready();
        if (bench.pd())
            bench.advance(random_ticks(generator, CYCLE - 1, 10 * CYCLE));
        else
            bench.advance(random_ticks(generator, 2 * CYCLE, 50 * CYCLE));
        if (on_edge(bench.now()))
            bench.advance(1);
        if (!was_ready && bench.ready())
            readies++;
        if (!bench.pd())
            pulses++;
        bench.set_pd(!bench.pd());
    }
    std::printf("seed %u: %ld cycles, %ld pd pulses, ready reached %ld times\n", seed, RANDOM_CYCLES, pulses,
                readies);
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    try {
        clean_wakeup();
        held_reset();
        pulses_during_wakeup();
        short_pulses();
        for (uint32_t seed : {1u, 2u, 3u})
            random_activity(seed);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "seq_tb: %s\n", error.what());
        return 2;
    }

    std::printf("%ld cases, %ld checks\n", totals.cases, totals.checks);
    std::printf("failures = %ld\n", totals.failures);
    return 0;
}
