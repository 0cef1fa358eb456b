// Driver test: the bring-up driver against the logic and the real-number models
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <stdexcept>
#include <string>

#include "Vecpll_sw_top.h"
#include "Vecpll_sw_top__Dpi.h"
#include "svdpi.h"
#include "verilated.h"

#include "ecpll.h"

namespace {

constexpr int TT = 0;
constexpr int SS = 1;
constexpr int FF = 2;
constexpr uint32_t REF_PER_US = 100;
constexpr uint64_t NEVER = UINT64_MAX;

// bias current 38.7 % short while IREF is late (design review P3, Q1)
constexpr double SHORT_CURRENT = 0.613;

// REF, the register bus and the pins, as the SoC sees them
class Bench {
public:
    Bench() : context(new VerilatedContext), top(new Vecpll_sw_top(context.get()))
    {
        uint64_t ticks_per_ns = 1;
        for (int exponent = -9; exponent > context->timeprecision(); exponent--)
            ticks_per_ns *= 10;
        half_period = 5 * ticks_per_ns;

        top->REF = 0;
        top->RSTN = 0;
        top->REG_ADDR = 0;
        top->REG_WDATA = 0;
        top->REG_WE = 0;
        top->eval();

        svScope scope = svGetScopeFromName("TOP.ecpll_sw_top");
        if (scope == nullptr)
            throw std::runtime_error("no DPI scope for the bench top");
        svSetScope(scope);
    }

    ~Bench() { top->final(); }

    // pins seen at each REF cycle since mark(); first_lock and first_ready are rising edges
    uint64_t cycles = 0;
    uint64_t marked = 0;
    uint64_t first_lock = NEVER;
    uint64_t first_ready = NEVER;
    int lock_falls = 0;
    int lol_rises = 0;
    int writes = 0;

    // REF pulses to leave out or add, and a change of the ring's bias current at a REF cycle
    int pulses_to_drop = 0;
    int pulses_to_add = 0;
    uint64_t current_at = NEVER;
    double current_value = 1.0;

    void mark()
    {
        marked = cycles;
        first_lock = NEVER;
        first_ready = NEVER;
        lock_falls = 0;
        lol_rises = 0;
    }

    double us_since(uint64_t cycle) const { return (double)(cycles - cycle) / REF_PER_US; }

    // a pin event in us after mark(), -1 for none
    double at_us(uint64_t cycle) const
    {
        return cycle == NEVER ? -1.0 : (double)(cycle - marked) / REF_PER_US;
    }

    void reset(int corner)
    {
        top->RSTN = 0;
        top->REG_WE = 0;
        top->eval();
        bench_load(corner);
        pulses_to_drop = 0;
        pulses_to_add = 0;
        current_at = NEVER;
        run(3);
        top->RSTN = 1;
        top->eval();
        writes = 0;
        mark();

        // the reset synchroniser releases the logic on the second REF edge
        run(2);
    }

    void run(uint32_t count)
    {
        for (uint32_t i = 0; i < count; i++)
            cycle();
    }

    // bus access between REF edges, one REF cycle each
    uint8_t read(uint8_t address)
    {
        top->REG_ADDR = address;
        top->eval();
        uint8_t data = top->REG_RDATA;
        cycle();
        return data;
    }

    void write(uint8_t address, uint8_t value)
    {
        top->REG_ADDR = address;
        top->REG_WDATA = value;
        top->REG_WE = 1;
        top->eval();
        cycle();
        top->REG_WE = 0;
        top->REG_ADDR = 0;
        top->eval();
        writes++;
    }

    bool lock() const { return top->LOCK; }
    bool lol() const { return top->LOL; }
    bool ready() const { return top->READY; }

private:
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vecpll_sw_top> top;
    uint64_t half_period = 0;

    void settle(uint64_t until)
    {
        for (;;) {
            top->eval();
            if (context->gotFinish())
                throw std::runtime_error("the models called $finish");
            if (!top->eventsPending())
                break;
            uint64_t next = top->nextTimeSlot();
            if (next > until)
                break;
            context->time(next);
        }
        context->time(until);
    }

    // one REF period, rising edge in the middle; we sit just after the falling edge between calls
    void cycle()
    {
        if (cycles >= current_at) {
            bench_ring_current(current_value);
            current_at = NEVER;
        }

        bool lock_before = top->LOCK;
        bool lol_before = top->LOL;
        bool ready_before = top->READY;
        uint64_t start = context->time();

        // an added pulse sits in the low half, 1.5 to 3.5 ns after the falling edge
        if (pulses_to_add > 0) {
            pulses_to_add--;
            settle(start + 3 * half_period / 10);
            top->REF = 1;
            settle(start + 7 * half_period / 10);
            top->REF = 0;
        }

        settle(start + half_period);
        if (pulses_to_drop > 0)
            pulses_to_drop--;
        else
            top->REF = 1;
        settle(start + 2 * half_period);
        top->REF = 0;
        top->eval();
        cycles++;

        if (!lock_before && top->LOCK && first_lock == NEVER)
            first_lock = cycles;
        if (!ready_before && top->READY && first_ready == NEVER)
            first_ready = cycles;
        if (lock_before && !top->LOCK)
            lock_falls++;
        if (!lol_before && top->LOL)
            lol_rises++;
    }
};

uint8_t platform_read(void *context, uint8_t address)
{
    return static_cast<Bench *>(context)->read(address);
}

void platform_write(void *context, uint8_t address, uint8_t value)
{
    static_cast<Bench *>(context)->write(address, value);
}

void platform_wait(void *context, uint32_t cycles)
{
    static_cast<Bench *>(context)->run(cycles);
}

std::string status_text(uint8_t status)
{
    static const char *const names[] = {"LOCK", "LOL", "READY", "BAND_FAIL", "LOCK_TIMEOUT",
                                        "TRIM_FAIL", "BAD_WRITE"};
    std::string text;
    for (int bit = 0; bit < 7; bit++)
        if (status & (1u << bit))
            text += std::string(text.empty() ? "" : " ") + names[bit];
    return text.empty() ? "none" : text;
}

std::string format(const char *pattern, ...)
{
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

class Test {
public:
    Test() { pll = {platform_read, platform_write, platform_wait, &bench}; }

    int run_all()
    {
        for (int corner : {TT, SS, FF})
            for (unsigned ratio = 3; ratio <= 5; ratio++)
                startup(ratio, corner);
        ratio_change();
        ref_pulse(false);
        ref_pulse(true);
        lol_out_of_reach();
        for (unsigned ratio = 3; ratio <= 5; ratio++)
            for (unsigned arrival_us : {1u, 5u, 10u})
                late_current(ratio, arrival_us);
        never_locks();
        illegal_writes();

        std::printf("simulated_us = %.1f\n", (double)bench.cycles / REF_PER_US);
        std::printf("cases = %d\n", passed + failed);
        std::printf("misses = %d\n", failed);
        std::printf("%d passed, %d failed\n", passed, failed);
        return failed == 0 && passed > 0 ? 0 : 1;
    }

private:
    Bench bench;
    struct ecpll pll;
    std::string name;
    int checks_missed = 0;
    int passed = 0;
    int failed = 0;
    uint8_t band_found[6] = {0, 0, 0, 0, 0, 0};
    bool band_known[6] = {false, false, false, false, false, false};

    void begin(const std::string &case_name, int corner)
    {
        name = case_name;
        checks_missed = 0;
        std::printf("case %s\n", name.c_str());
        bench.reset(corner);
    }

    void check(bool condition, const std::string &what)
    {
        if (!condition) {
            checks_missed++;
            std::printf("  MISS %s: %s (%.2f us into the case)\n", name.c_str(), what.c_str(),
                        bench.us_since(bench.marked));
        }
    }

    void note(const std::string &text) { std::printf("  %s\n", text.c_str()); }

    void end()
    {
        if (checks_missed == 0) {
            passed++;
            std::printf("  %s: pass\n", name.c_str());
        } else {
            failed++;
            std::printf("  %s: miss, %d checks\n", name.c_str(), checks_missed);
        }
    }

    void expect(int result, int wanted, const char *call)
    {
        check(result == wanted, format("%s returned %s, expected %s", call,
                                       ecpll_result_name(result), ecpll_result_name(wanted)));
    }

    void print_codes()
    {
        struct ecpll_codes codes;
        ecpll_read_codes(&pll, &codes);
        note(format("BAND %u, CTR %u, TRIM %+d, VCTRL %.3f V, ring %.1f MHz", codes.band,
                    codes.ctr, codes.trim, bench_vctrl(), bench_ring_mhz()));
    }

    // LOCK and READY up with no other flag
    void check_clean(uint8_t status)
    {
        check((status & (ECPLL_STATUS_LOCK | ECPLL_STATUS_READY)) ==
                  (ECPLL_STATUS_LOCK | ECPLL_STATUS_READY),
              "LOCK or READY low: " + status_text(status));
        check((status & ~(ECPLL_STATUS_LOCK | ECPLL_STATUS_READY)) == 0,
              "flags set: " + status_text(status));
    }

    void hold(uint32_t cycles)
    {
        int falls = bench.lock_falls;
        int rises = bench.lol_rises;
        bench.run(cycles);
        uint8_t status = ecpll_status(&pll);
        check((status & ECPLL_STATUS_LOCK) && (status & ECPLL_STATUS_READY) &&
                  !(status & ECPLL_STATUS_LOL) && bench.lock_falls == falls &&
                  bench.lol_rises == rises,
              format("lock not held for %.1f us: %s", cycles / (double)REF_PER_US,
                     status_text(status).c_str()));
    }

    void startup(unsigned ratio, int corner)
    {
        static const char *const corner_names[] = {"", "ss_", "ff_"};
        struct ecpll_report report;
        struct ecpll_codes codes;

        begin(format("startup_%sn%u", corner_names[corner], ratio), corner);
        int result = ecpll_start(&pll, ratio, &report);
        expect(result, ECPLL_OK, "ecpll_start");
        note(format("LOCK pin %.2f us, READY pin %.2f us after the start; driver waited %u and %u "
                    "REF cycles",
                    bench.at_us(bench.first_lock), bench.at_us(bench.first_ready),
                    report.lock_ref, report.ready_ref));
        check_clean(report.status);
        check(bench.first_lock != NEVER && bench.first_lock - bench.marked <= 5 * REF_PER_US,
              "LOCK pin not up within 5 us of the start");
        check(ecpll_ratio(&pll) == ratio, "RATIO does not read back");

        ecpll_read_codes(&pll, &codes);
        print_codes();
        check(codes.ctr >= ECPLL_CTR_RESET - 2 && codes.ctr <= ECPLL_CTR_RESET + 2,
              format("CTR %u far from its reset code just after the start", codes.ctr));
        check(codes.trim > -31 && codes.trim < 31, format("TRIM %+d at an end", codes.trim));
        check(codes.trim == bench_trim_code(),
              format("TRIM read as %+d, the duty model applies %+d", codes.trim, bench_trim_code()));
        if (corner == TT) {
            band_found[ratio] = codes.band;
            band_known[ratio] = result == ECPLL_OK;
        }

        hold(3 * REF_PER_US);
        end();
    }

    void ratio_change()
    {
        struct ecpll_report report;

        begin("ratio_change_n4_to_n5", TT);
        expect(ecpll_start(&pll, 4, &report), ECPLL_OK, "ecpll_start");
        bench.mark();
        expect(ecpll_change_ratio(&pll, 5, &report), ECPLL_OK, "ecpll_change_ratio");
        note(format("LOCK pin back %.2f us after the write, LOCK fell %d times",
                    bench.at_us(bench.first_lock),
                    bench.lock_falls));
        check(report.seen_low & ECPLL_STATUS_LOCK, "the driver never saw LOCK low");
        check(bench.first_lock != NEVER && bench.first_lock - bench.marked <= 5 * REF_PER_US,
              "LOCK pin not back within 5 us of the write");
        check(bench.lock_falls == 1, "LOCK pin did not fall exactly once");
        check_clean(report.status);
        check(ecpll_ratio(&pll) == 5, "RATIO does not read 5");

        struct ecpll_codes codes;
        ecpll_read_codes(&pll, &codes);
        print_codes();
        if (band_known[5])
            check(codes.band + 1 >= band_found[5] && codes.band <= band_found[5] + 1,
                  format("BAND %u, start-up at N = 5 found %u", codes.band, band_found[5]));
        hold(2 * REF_PER_US);
        end();
    }

    // one REF pulse left out or added while locked is a cycle slip (design review P4)
    void ref_pulse(bool added)
    {
        struct ecpll_report report;
        const char *what = added ? "added" : "missing";

        begin(format("ref_pulse_%s", what), TT);
        expect(ecpll_start(&pll, 5, &report), ECPLL_OK, "ecpll_start");
        bench.run(REF_PER_US);
        bench.mark();
        if (added)
            bench.pulses_to_add = 1;
        else
            bench.pulses_to_drop = 1;

        uint8_t status = 0;
        uint32_t waited = 0;
        while (!(status & ECPLL_STATUS_LOL) && waited < 4 * REF_PER_US) {
            bench.run(ECPLL_POLL_REF);
            waited += ECPLL_POLL_REF;
            status = ecpll_status(&pll);
        }
        note(format("LOL read %u REF cycles after the %s pulse: %s", waited, what,
                    status_text(status).c_str()));
        check(status & ECPLL_STATUS_LOL, format("LOL not read within 4 us of the %s pulse", what));

        struct ecpll_report relock = {};
        expect(ecpll_wait_lock(&pll, ECPLL_LOCK_LIMIT_REF, &relock), ECPLL_OK, "ecpll_wait_lock");
        expect(ecpll_wait_ready(&pll, ECPLL_READY_LIMIT_REF, &relock), ECPLL_OK, "ecpll_wait_ready");
        note(format("LOCK read again after %u REF cycles of waiting, LOCK pin fell %d times",
                    relock.lock_ref, bench.lock_falls));
        check(relock.status & ECPLL_STATUS_LOL, "LOL not sticky through the relock");

        expect(ecpll_clear_status(&pll, ECPLL_STATUS_LOL, &relock), ECPLL_OK, "ecpll_clear_status");
        check(!(relock.status & ECPLL_STATUS_LOL), "LOL still set after the clear");
        hold(2 * REF_PER_US);
        end();
    }

    // a clear loses to a cause that still holds (design review M3 a)
    void lol_out_of_reach()
    {
        struct ecpll_report report;

        begin("lol_ring_out_of_reach", TT);
        expect(ecpll_start(&pll, 5, &report), ECPLL_OK, "ecpll_start");
        bench.mark();
        bench_ring_kick(0.88);
        bench.run(REF_PER_US);
        uint8_t status = ecpll_status(&pll);
        note("ring 12 % slow for 1 us: " + status_text(status));
        check((status & ECPLL_STATUS_LOL) && !(status & ECPLL_STATUS_LOCK),
              "LOL not set or LOCK still up with the ring 12 % slow");

        struct ecpll_report clear = {};
        expect(ecpll_clear_status(&pll, ECPLL_STATUS_LOL, &clear), ECPLL_LOL_HELD,
               "ecpll_clear_status while out of reach");

        bench_ring_kick(1.0);
        struct ecpll_report relock = {};
        expect(ecpll_wait_lock(&pll, ECPLL_LOCK_LIMIT_REF, &relock), ECPLL_OK, "ecpll_wait_lock");
        expect(ecpll_wait_ready(&pll, ECPLL_READY_LIMIT_REF, &relock), ECPLL_OK, "ecpll_wait_ready");
        note(format("LOCK read again after %u REF cycles of waiting", relock.lock_ref));
        expect(ecpll_clear_status(&pll, ECPLL_STATUS_LOL, &relock), ECPLL_OK,
               "ecpll_clear_status after the relock");
        hold(REF_PER_US);
        end();
    }

    // Bias current 38.7 % short from reset until arrival_us (design review P3, Q1): during the
    // first band search, and at 5 and 10 us. The sequencer must reach LOCK and READY by itself,
    // with no register write after the start. A short current that outlasts the first search must
    // leave a sticky flag of what happened.
    void late_current(unsigned ratio, unsigned arrival_us)
    {
        constexpr uint32_t RECOVERY_LIMIT_REF = 3000;

        begin(format("late_current_n%u_%uus", ratio, arrival_us), TT);
        bench_ring_current(SHORT_CURRENT);
        bench.current_at = bench.cycles + arrival_us * REF_PER_US;
        bench.current_value = 1.0;

        // N = 5 is the reset ratio and needs no write at all
        if (ratio != 5)
            expect(ecpll_write_register(&pll, ECPLL_REG_RATIO, (uint8_t)(ratio - 3)), ECPLL_OK,
                   "ecpll_write_register of RATIO");
        int writes_at_start = bench.writes;

        struct ecpll_report report = {};
        int lock_result = ecpll_wait_lock(&pll, RECOVERY_LIMIT_REF, &report);
        uint64_t arrival = bench.marked + arrival_us * REF_PER_US;
        bool locked_early = bench.first_lock != NEVER && bench.first_lock < arrival;

        // the first LOCK came on the short current, so we wait for the one after the loss
        if (lock_result == ECPLL_OK && locked_early) {
            if (bench.cycles < arrival + REF_PER_US)
                bench.run((uint32_t)(arrival + REF_PER_US - bench.cycles));
            lock_result = ecpll_wait_lock(&pll, RECOVERY_LIMIT_REF, &report);
            note(format("LOCK lost after the current arrived and read again %.2f us after the start",
                        bench.us_since(bench.marked)));
        }
        int ready_result = lock_result == ECPLL_OK
                               ? ecpll_wait_ready(&pll, ECPLL_READY_LIMIT_REF, &report)
                               : lock_result;

        note(format("current back at %u us; first LOCK pin %s; now %.2f us: %s, seen %s",
                    arrival_us,
                    bench.first_lock == NEVER ? "never" : format("%.2f us", bench.at_us(bench.first_lock)).c_str(),
                    bench.us_since(bench.marked), status_text(report.status).c_str(),
                    status_text(report.seen_high).c_str()));
        print_codes();

        expect(lock_result, ECPLL_OK, "ecpll_wait_lock");
        expect(ready_result, ECPLL_OK, "ecpll_wait_ready");
        check(bench.writes == writes_at_start, "a register write was made after the start");
        if (locked_early)
            check(report.status & ECPLL_STATUS_LOL,
                  "LOL not kept after the loss on the current's arrival");
        else if (arrival_us >= 5)
            check(report.status & (ECPLL_STATUS_LOCK_TIMEOUT | ECPLL_STATUS_BAND_FAIL),
                  "neither LOCK_TIMEOUT nor BAND_FAIL kept");

        struct ecpll_codes codes;
        ecpll_read_codes(&pll, &codes);
        if (band_known[ratio])
            check(codes.band + 1 >= band_found[ratio] && codes.band <= band_found[ratio] + 1,
                  format("BAND %u, start-up on the full current found %u", codes.band,
                         band_found[ratio]));
        if (ready_result == ECPLL_OK) {
            int falls = bench.lock_falls;
            bench.run(2 * REF_PER_US);
            uint8_t status = ecpll_status(&pll);
            check((status & ECPLL_STATUS_LOCK) && (status & ECPLL_STATUS_READY) &&
                      bench.lock_falls == falls,
                  "lock not held 2 us after READY: " + status_text(status));
        }
        end();
    }

    // a target that no band reaches (design review Q1)
    void never_locks()
    {
        struct ecpll_report report;

        begin("never_locks_n3", TT);
        bench_ring_scale(1.6);
        int result = ecpll_start(&pll, 3, &report);
        note(format("after %.2f us: %s, seen %s", bench.us_since(bench.marked),
                    status_text(report.status).c_str(), status_text(report.seen_high).c_str()));
        expect(result, ECPLL_NO_LOCK, "ecpll_start");
        check(bench.first_lock == NEVER, "LOCK pin rose");
        check(report.seen_high & ECPLL_STATUS_BAND_FAIL, "BAND_FAIL never read");
        check((report.status & (ECPLL_STATUS_LOCK_TIMEOUT | ECPLL_STATUS_LOL)) ==
                  (ECPLL_STATUS_LOCK_TIMEOUT | ECPLL_STATUS_LOL),
              "LOCK_TIMEOUT and LOL not both set at the end");
        end();
    }

    // writes the block must refuse, and writes the driver refuses before the bus
    void illegal_writes()
    {
        struct ecpll_report report;
        uint8_t before[ECPLL_REG_COUNT];
        static const uint8_t attempts[][2] = {
            {0x9, 0x01},
            {0xF, 0xFF},
            {ECPLL_REG_RATIO, 3},
            {ECPLL_REG_ICP_N3, 0},
            {ECPLL_REG_ICP_N5, 32},
            {ECPLL_REG_BAND, 3},
            {ECPLL_REG_CTR, 128},
            {ECPLL_REG_TRIM, 0},
            {ECPLL_REG_STATUS, ECPLL_STATUS_LOCK},
        };

        begin("illegal_writes", TT);
        expect(ecpll_start(&pll, 5, &report), ECPLL_OK, "ecpll_start");
        bench.mark();
        for (uint8_t address = 0; address < ECPLL_REG_COUNT; address++)
            before[address] = platform_read(&bench, address);

        for (const auto &attempt : attempts) {
            std::string what = format("write of 0x%02x to 0x%x", attempt[1], attempt[0]);
            expect(ecpll_write_register(&pll, attempt[0], attempt[1]), ECPLL_REJECTED,
                   what.c_str());
            uint8_t status = ecpll_status(&pll);
            check(status & ECPLL_STATUS_BAD_WRITE, what + " did not set BAD_WRITE");
            check(status & ECPLL_STATUS_LOCK, what + " dropped LOCK");
            for (uint8_t address = 0; address < ECPLL_REG_COUNT; address++) {
                if (address == ECPLL_REG_STATUS || address == ECPLL_REG_CTR)
                    continue;
                uint8_t value = platform_read(&bench, address);
                check(value == before[address], what + format(" changed 0x%x from 0x%02x to 0x%02x",
                                                              address, before[address], value));
            }
            struct ecpll_report clear = {};
            expect(ecpll_clear_status(&pll, ECPLL_STATUS_BAD_WRITE, &clear), ECPLL_OK,
                   "ecpll_clear_status of BAD_WRITE");
            check(!(clear.status & ECPLL_STATUS_BAD_WRITE), "BAD_WRITE not cleared");
        }
        note(format("%zu writes refused, each with BAD_WRITE", sizeof attempts / sizeof attempts[0]));

        int writes = bench.writes;
        expect(ecpll_change_ratio(&pll, 6, &report), ECPLL_BAD_ARGUMENT, "ecpll_change_ratio(6)");
        expect(ecpll_set_pump_code(&pll, 3, 32), ECPLL_BAD_ARGUMENT, "ecpll_set_pump_code(3, 32)");
        expect(ecpll_clear_status(&pll, ECPLL_STATUS_LOCK, nullptr), ECPLL_BAD_ARGUMENT,
               "ecpll_clear_status(LOCK)");
        check(bench.writes == writes, "the driver wrote an argument it refused");

        expect(ecpll_set_pump_code(&pll, 3, 21), ECPLL_OK, "ecpll_set_pump_code(3, 21)");
        check(platform_read(&bench, ECPLL_REG_ICP_N3) == 21, "ICP_N3 does not read 21");
        check(platform_read(&bench, ECPLL_REG_ICP_N5) == before[ECPLL_REG_ICP_N5],
              "ICP_N5 moved");
        check(bench.lock_falls == 0, "LOCK pin fell");
        check_clean(ecpll_status(&pll));
        end();
    }
};

}  // namespace

int main(int argc, char **argv)
{
    Verilated::commandArgs(argc, argv);
    try {
        Test test;
        return test.run_all();
    } catch (const std::exception &error) {
        std::printf("driver test stopped: %s\n", error.what());
        return 1;
    }
}
