# ecpll bring-up driver

The driver brings the ecpll up from its register block: it starts the loop at a ratio, waits for LOCK and READY, reads and clears the status, changes the ratio and reads back the band, centring and trim codes. It is plain C11 (ecpll.c, ecpll.h, and the register map in ecpll_regs.h) and compiles with `gcc -std=c11 -Wall -Wextra -Werror -pedantic`. It has no state of its own, so one copy serves any number of PLLs.

## Platform

The platform fills in a `struct ecpll` with three functions and a context pointer that is passed back to each of them:

| Member | Does |
|---|---|
| `read(context, address)` | one read of REG_RDATA at REG_ADDR |
| `write(context, address, value)` | one write, presented to the block for one REF cycle |
| `wait_ref(context, cycles)` | waits at least that many cycles of the 100 MHz reference |

Every time limit is counted in REF cycles through `wait_ref`, never in seconds of a host clock, so a timer clocked by the SoC's reference is the natural way to build it. A register access takes extra time on top of the waits, so the limits are lower bounds on the time really allowed.

## Bring-up

IREF must be valid before RSTN rises. The logic is released on the second REF edge after RSTN rises, so the first register access must come from the third edge on. The sequencer then starts by itself at N = 5, and the firmware does the following:

1. Leave the pump codes at their reset value (12 at every ratio) unless a characterised table says otherwise. `ecpll_set_pump_code` writes one.
2. Call `ecpll_start(&pll, ratio, &report)` with N = 3, 4 or 5. It clears LOL and BAD_WRITE, writes RATIO (which restarts the sequence with the timers cleared), waits for LOCK and then for READY.
3. On `ECPLL_OK` the clock is locked and trimmed. `ecpll_read_codes` gives BAND, CTR and TRIM for the log.
4. From then on, poll STATUS or take the LOL pin as an interrupt. LOL is sticky. After a loss, wait for LOCK and READY again with `ecpll_wait_lock` and `ecpll_wait_ready`, and then clear LOL with `ecpll_clear_status(&pll, ECPLL_STATUS_LOL, &report)`.

A ratio change is `ecpll_change_ratio(&pll, ratio, &report)`. It restarts the whole sequence, so CLKOUT stops (CLKEN low) until the new LOCK, and READY follows after the trim. For example, from N = 4 to N = 5 at tt in the driver test LOCK returned 3.4 µs after the write.

Note that LOCK falls one REF cycle after the edge that takes a ratio write, and LOL one cycle after a clearing write. The driver waits before it reads either back, so it never mistakes the old LOCK for the new one. A platform that reads STATUS on its own must do the same.

## Time limits

| Limit | REF cycles | Why |
|---|---|---|
| Poll interval | 10 (0.1 µs) | lock time to 0.1 µs at a bus load of one read per 10 cycles |
| Write to read-back | 2 | the restart and clear strobes are registered |
| LOCK | 2000 (20 µs) | LOCK comes within 5 µs of a start. After BAND_FAIL, LOCK_TIMEOUT (8 µs) or 8 µs of LOCK low after a loss, the sequencer restarts by itself and needs up to 5 µs more, so 20 µs covers one automatic restart with margin |
| READY after LOCK | 800 (8 µs) | the duty trim ends within 6 µs of LOCK |

BAND_FAIL and LOCK_TIMEOUT do not end the wait for LOCK, because the automatic restart can still lock within the limit (a reference current that arrives late, for example). A chip that never locks keeps BAND_FAIL, LOCK_TIMEOUT and LOL set, and the wait ends with `ECPLL_NO_LOCK`.

## Functions

| Function | Returns |
|---|---|
| `ecpll_start(pll, ratio, report)` | `ECPLL_OK` with LOCK and READY up; `ECPLL_BAD_ARGUMENT` for a ratio other than 3 to 5 (nothing written); `ECPLL_REJECTED` if the block refused the write; `ECPLL_NO_LOCK`, `ECPLL_NOT_READY` or `ECPLL_TRIM_FAILED` as for the waits |
| `ecpll_change_ratio(pll, ratio, report)` | as `ecpll_start`, without clearing LOL and BAD_WRITE first |
| `ecpll_wait_lock(pll, limit, report)` | `ECPLL_OK` once LOCK reads high, `ECPLL_NO_LOCK` after the limit |
| `ecpll_wait_ready(pll, limit, report)` | `ECPLL_OK` once LOCK and READY read high; `ECPLL_TRIM_FAILED` when LOCK and TRIM_FAIL are set (the clock runs at the end code and READY never rises); `ECPLL_NOT_READY` after the limit with LOCK high, `ECPLL_NO_LOCK` with LOCK low |
| `ecpll_clear_status(pll, bits, report)` | `ECPLL_OK` once the bits read clear; `ECPLL_LOL_HELD` when a cause of LOL still holds and the block kept it set; `ECPLL_BAD_ARGUMENT` for bits other than LOL and BAD_WRITE |
| `ecpll_write_register(pll, address, value)` | `ECPLL_OK`, or `ECPLL_REJECTED` when the write set BAD_WRITE (a missing address, a read-only register or a value out of range); a BAD_WRITE left from before is cleared first |
| `ecpll_set_pump_code(pll, ratio, code)` | `ECPLL_OK`, `ECPLL_BAD_ARGUMENT` for a ratio or code out of range, or `ECPLL_REJECTED` |
| `ecpll_status(pll)` | STATUS as read |
| `ecpll_ratio(pll)` | N from RATIO (3, 4 or 5) |
| `ecpll_read_codes(pll, codes)` | fills BAND, CTR and TRIM, the last as a signed code from −31 to +31 |
| `ecpll_trim_code(value)` | TRIM's sign and magnitude as a signed code |
| `ecpll_result_name(result)` | a short name of a result for logs |

The report, where one is passed, holds the last STATUS read, every bit seen high and every bit seen low over the call, and the REF cycles waited until LOCK and until READY. `ecpll_start` and `ecpll_change_ratio` clear it, while the waits and `ecpll_clear_status` add to it, so a sequence of calls can share one report.

## Registers

The map is in ecpll_regs.h, and tests/test_sw_registers.py holds its addresses, reset values and STATUS bits to rtl/ecpll_regs.sv.

| Address | Name | Access | Contents |
|---|---|---|---|
| 0x0 | RATIO | read, write | NSEL 0, 1, 2 for N = 3, 4, 5; a write restarts the sequence |
| 0x1 to 0x3 | ICP_N3 to ICP_N5 | read, write | pump code 1 to 31 for each ratio, reset 12 |
| 0x4 | STATUS | read, write 1 to clear | LOCK, LOL, READY, BAND_FAIL, LOCK_TIMEOUT, TRIM_FAIL, BAD_WRITE from bit 0; only LOL and BAD_WRITE can be written |
| 0x5 | BAND | read | band in use, 0 is the fastest |
| 0x6 | CTR | read | centring code, 128 at reset |
| 0x7 | TRIM | read | duty trim, bit 5 the sign (set lengthens the high time) |

## Test

`make sw-test` compiles the driver with gcc, builds the logic with the real-number models and the harness in sw/test under Verilator (--timing), and runs the driver against them in build/sw-test. The harness drives REF and the register pins and sets the models' corner, ring disturbances and the late bias current from C++. The cases and their results are in doc/notes/sw.md.
