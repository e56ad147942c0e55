"""cocotb tests of the logic bench that go beyond a plain bring-up."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles

from moori import rtl_sim
from moori.rtl_sim import (CAL_SHORT_FORCE, CLEAR, CODE_OVERRIDE, CODES, CONTROL, COARSE, H1,
                           INVERT, OVERRIDE, PRBS31, SKIP_CALIBRATION, SLICERS, START, STATUS,
                           TRIM, Harness, pack, unpack)

OUTPUTS = ("code_pe", "code_me", "code_po", "code_mo", "cal_short", "ck_word", "reg_read_data",
           "done", "calibrated", "cal_fail", "wait_timeout", "h1_fail", "lock_timeout")
ERROR_SPACING_WORDS = 5


def unknown_bits(handle):
    return sum(ch not in "01" for ch in str(handle.value))


@cocotb.test()
async def reset_outputs(dut):
    """Every output bit known in reset and after it, with d left floating."""
    found = {}
    dut.rst_n.value = 0
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    Clock(dut.ck2, rtl_sim.CK2_PS, unit="ps", impl="gpi").start()
    await ClockCycles(dut.ck2, 8)
    found["in_reset"] = {name: unknown_bits(getattr(dut, name)) for name in OUTPUTS}

    dut.rst_n.value = 1
    await ClockCycles(dut.ck2, 64)
    found["after_reset"] = {name: unknown_bits(getattr(dut, name)) for name in OUTPUTS}

    registers = {}
    for address in range(16):
        dut.reg_address.value = address
        await ClockCycles(dut.ck_word, 2)
        registers[address] = unknown_bits(dut.reg_read_data)
    found["registers"] = registers
    found["unknown_bits"] = (sum(found["in_reset"].values()) + sum(found["after_reset"].values())
                             + sum(registers.values()))
    rtl_sim.save_result(found)


@cocotb.test()
async def registers(dut):
    """Reset values, read-back, overrides and a start that skips calibration."""
    bench = Harness(dut)
    await bench.reset()
    checks = []

    def check(name, got, want):
        checks.append({"name": name, "ok": got == want, "got": got, "want": want})

    async def pins():
        await bench.words(3)
        return {s: getattr(dut, f"code_{s}").value.to_signed() for s in SLICERS}

    for address in range(16):
        check(f"reset value of register {address}", await bench.read(address), 0)

    trims = {"pe": 5, "me": -7, "po": 60, "mo": -60}
    h1 = {"pe": 10, "me": -20, "po": 10, "mo": -10}
    await bench.write(TRIM, pack(trims))
    await bench.write(H1, pack(h1))
    check("trim read-back", unpack(await bench.read(TRIM)), trims)
    check("h1 read-back", unpack(await bench.read(H1)), h1)
    summed = {"pe": 15, "me": -27, "po": 63, "mo": -64}
    check("saturating sum on the pins", await pins(), summed)
    check("saturating sum in CODES", unpack(await bench.read(CODES)), summed)

    forced = {"pe": 1, "me": -2, "po": 3, "mo": -4}
    await bench.write(OVERRIDE, pack(forced))
    check("override read-back", unpack(await bench.read(OVERRIDE)), forced)
    await bench.write(CONTROL, CODE_OVERRIDE)
    check("override on the pins", await pins(), forced)
    await bench.write(CONTROL, 0)
    check("override released", await pins(), summed)

    await bench.write(CONTROL, CAL_SHORT_FORCE | PRBS31 | INVERT)
    await bench.words(3)
    check("control read-back", await bench.read(CONTROL), CAL_SHORT_FORCE | PRBS31 | INVERT)
    check("cal_short forced", int(dut.cal_short.value), 1)
    await bench.write(CONTROL, CLEAR)
    await bench.words(3)
    check("control bits cleared", await bench.read(CONTROL), 0)
    check("cal_short released", int(dut.cal_short.value), 0)

    def flags(status):
        return {"done": status & 1, "cal_fail": status >> 1 & 1, "h1_fail": status >> 16 & 15,
                "lock_timeout": status >> 3 & 1, "coarse_fail": status >> 6 & 1,
                "calibrated": status >> 7 & 1, "wait_timeout": status >> 20 & 1}

    def pins_flags():
        return {name: int(getattr(dut, name).value)
                for name in ("done", "calibrated", "cal_fail", "wait_timeout", "h1_fail",
                             "lock_timeout")}

    # With d held at 0 there is no transition, so this start ends on the wait's time-out
    await bench.write(CONTROL, START | SKIP_CALIBRATION)
    await bench.words(4)
    check("skip goes straight to the wait", (await bench.read(STATUS)) >> 8 & 15, 2)
    check("no short while skipping calibration", int(dut.cal_short.value), 0)
    check("wait codes 8 above the trims", await pins(),
          {"pe": 13, "me": 1, "po": 63, "mo": -52})
    waited = await bench.wait_done(20000)
    check("done after the wait's time-out", waited is not None, True)
    status = await bench.read(STATUS)
    check("status flags", flags(status),
          {"done": 1, "cal_fail": 0, "h1_fail": 0, "lock_timeout": 0, "coarse_fail": 0,
           "calibrated": 0, "wait_timeout": 1})
    check("status pins", pins_flags(), {"done": 1, "calibrated": 0, "cal_fail": 0,
                                        "wait_timeout": 1, "h1_fail": 0, "lock_timeout": 0})
    check("state after the wait's time-out", status >> 8 & 15, 9)
    check("trims kept", unpack(await bench.read(TRIM)), trims)
    check("h1 codes kept", unpack(await bench.read(H1)), h1)
    check("coarse code untouched", await bench.read(COARSE), 0)

    # With d at 0 every trim runs to a rail, but calibration finishes and says so
    await bench.write(CONTROL, START)
    waited = 0
    while (await bench.read(STATUS)) >> 8 & 15 in (0, 1, 9) and waited < 2500:
        await bench.words(16)
        waited += 16
    status = await bench.read(STATUS)
    check("calibration finished", {"state": status >> 8 & 15, "calibrated": status >> 7 & 1,
                                   "wait_timeout": status >> 20 & 1},
          {"state": 2, "calibrated": 1, "wait_timeout": 0})
    check("calibrated pin", int(dut.calibrated.value), 1)
    await bench.write(TRIM, pack(trims))
    check("a trim write clears calibrated", (await bench.read(STATUS)) >> 7 & 1, 0)
    rtl_sim.save_result({"checks": checks})


@cocotb.test()
async def injected_errors(dut):
    """Bring-up on PRBS31, then single-bit errors flipped into d at known places."""
    config = rtl_sim.load_config()
    bench = Harness(dut, rtl_sim.analog_side(config))
    await bench.reset()
    words = await rtl_sim.start_bring_up(bench, "prbs31")
    result = await bench.snapshot()
    result["words_to_done"] = words

    await bench.write(CONTROL, CLEAR | PRBS31)
    await bench.words(64)
    result["before"] = await bench.counters()

    # One flip every five 8-bit words, so no two errors share a 31-bit check span
    errors = int(config["errors"])
    first = bench.count + 40
    for i in range(errors):
        bench.flips[first + ERROR_SPACING_WORDS * i] = 1 << (3 * i % 8)
    await ClockCycles(dut.ck2, 40 + ERROR_SPACING_WORDS * errors + 8)
    await bench.words(64)
    result["after"] = await bench.counters()
    result["injected"] = dict(bench.injected)
    result["flips_left"] = len(bench.flips)
    rtl_sim.save_result(result)
