"""cocotb tests of the Harness's word loop on rx_logic, with analog sides of known output."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from moori import rtl_sim
from moori.rtl_sim import Harness

EDGES = 40


class CountingSide:
    """Word n holds n + 1 in its bits, d0 the LSB."""

    clocked = False

    def __init__(self, fail_at=None):
        self.made = 0
        self.fail_at = fail_at

    def word(self, codes, cal_short):
        self.made += 1
        if self.made == self.fail_at:
            raise ValueError("a planted model error")
        return [(self.made >> i) & 1 for i in range(8)]


@cocotb.test()
async def counting_words(dut):
    """d and e as rx_logic captures them, on every ck2 falling edge after the feed starts."""
    bench = Harness(dut, CountingSide(), seed=3)
    await bench.reset()
    seen = []
    for _ in range(EDGES):
        await FallingEdge(dut.ck2)
        seen.append([int(dut.d.value), int(dut.e.value), int(dut.cal_short.value)])
    rtl_sim.save_result({"seen": seen, "made": bench.analog.made})


@cocotb.test()
async def failing_side(dut):
    bench = Harness(dut, CountingSide(fail_at=3))
    await bench.reset()
    await bench.words(8)
    rtl_sim.save_result({"finished": True})


@cocotb.test()
async def feed_then_end(dut):
    bench = Harness(dut, CountingSide())
    await bench.reset()
    await bench.words(4)


@cocotb.test()
async def quiet_after_feed(dut):
    """d as the next test finds it, with a clock of its own and no harness."""
    Clock(dut.ck2, rtl_sim.CK2_PS, unit="ps", impl="gpi").start()
    seen = []
    for _ in range(EDGES):
        await FallingEdge(dut.ck2)
        seen.append(int(dut.d.value))
    rtl_sim.save_result({"seen": seen})
