"""vupe_link's register map (rtl/vupe_link.sv's header) and an APB3 master for its cocotb benches.

Used inside the simulator by tests/logic/link_bench.py (16 lanes around the model) and
vupe/train_bench.py (one lane trained for the lane bench). Bus queues reads and writes; the bench's
clock loop calls Bus.service() at every falling clock edge, so an access takes two clocks (setup,
access; pready is 1).
"""

from __future__ import annotations

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, Timer

NUM_LANES = 16
CLK_NS = 8.0                 # 125 MHz word clock

# Register map (vupe_link.sv's header)
A_ID, A_CTRL, A_PW, A_COUNTS, A_SUMMARY = 0x000, 0x004, 0x008, 0x00C, 0x028
A_UI_CODES = 0x014          # deskew codes in one UI (reset 45)
A_FC_PW = 0x02C             # the forwarded clock's pulse-width code (reset FC_PW_RESET)
FC_PW_RESET = 8
A_LANE = 0x100               # lane L's registers at A_LANE + LANE_STRIDE * L + one of the offsets below
LANE_STRIDE = 16
R_CODES, R_STATUS, R_ERRCNT, R_TIME = 0x0, 0x4, 0x8, 0xC
CTRL_START = 1 << 0          # CTRL [0] start training on the lanes whose bit is set in [31:16]
CTRL_LANE_SHIFT = 16
# States and causes of vupe_link_pkg (STATUS [3:0] and [8:6])
ST_UP, ST_DOWN, CAUSE_NONE, CAUSE_RAIL = 14, 15, 0, 1


def field(x: int, lane: int, width: int) -> int:
    """Lane `lane`'s field of a bus that packs one field of `width` bits a lane, lane 0 at bit 0."""
    return (x >> (lane * width)) & ((1 << width) - 1)


def lane_reg(lane: int, offset: int) -> int:
    """Address of one of lane `lane`'s registers (R_CODES, R_STATUS, R_ERRCNT or R_TIME)."""
    return A_LANE + LANE_STRIDE * lane + offset


def ctrl_start(lanes) -> int:
    """The CTRL word that starts training on the given lanes only."""
    mask = 0
    for lane in lanes:
        if not 0 <= lane < NUM_LANES:
            raise ValueError(f"lane {lane} outside 0..{NUM_LANES - 1}")
        mask |= 1 << lane
    return (mask << CTRL_LANE_SHIFT) | CTRL_START


class Bus:
    """APB3 master serviced once a clock by the lane loop (pready is 1: setup, access, done)."""

    def __init__(self, dut):
        self.dut = dut
        self.queue = []
        self.phase = "idle"
        self.op = None

    async def write(self, addr: int, data: int):
        ev = Event()
        self.queue.append({"w": True, "a": addr, "d": data, "ev": ev})
        await ev.wait()

    async def read(self, addr: int) -> tuple[int, int]:
        ev = Event()
        op = {"w": False, "a": addr, "d": 0, "ev": ev}
        self.queue.append(op)
        await ev.wait()
        return op["r"], op["err"]

    def service(self):
        """Called at every falling clock edge."""
        d = self.dut
        if self.phase == "access":        # the access completed at the last rising edge
            if not self.op["w"]:
                self.op["r"] = int(d.prdata.value)
                self.op["err"] = int(d.pslverr.value)
            self.op["ev"].set()
            self.phase, self.op = "idle", None
            d.psel.value = 0
            d.penable.value = 0
            d.pwrite.value = 0
        elif self.phase == "setup":
            d.penable.value = 1
            self.phase = "access"
            return
        if self.phase == "idle" and self.queue:
            self.op = self.queue.pop(0)
            d.psel.value = 1
            d.penable.value = 0
            d.pwrite.value = 1 if self.op["w"] else 0
            d.paddr.value = self.op["a"]
            d.pwdata.value = self.op["d"]
            self.phase = "setup"


class PinLoop:
    """The clock loop of a bench around vupe_link: at every falling clock edge it raises rst_n when
    release_now is set, reads the lanes' pins and, when every one resolves, asks serve(pins) for the
    rx_word of this clock (0 while a pin is unknown, counted in unknown_seen), then services the bus."""

    PINS = ("tx_word", "k", "te", "to", "cal", "lane_up", "pw")

    def __init__(self, dut, bus):
        self.dut, self.bus = dut, bus
        self.cycle = 0
        self.release = None          # the clock (falling edge) at which rst_n rises
        self.release_now = False
        self.unknown_seen = 0

    def serve(self, pins: dict) -> int:
        """rx_word for this clock from the pins (name -> int); the bench's lanes."""
        raise NotImplementedError

    async def run(self):
        d = self.dut
        while True:
            await FallingEdge(d.clk)
            self.cycle += 1
            if self.release_now:
                d.rst_n.value = 1
                self.release, self.release_now = self.cycle, False
            vals = {n: getattr(d, n).value for n in self.PINS}
            if not all(v.is_resolvable for v in vals.values()):
                self.unknown_seen += 1
                rx = 0
            else:
                rx = self.serve({n: int(v) for n, v in vals.items()})
            d.rx_word.value = rx
            self.bus.service()


OUTPUTS = ("prdata", "pready", "pslverr", "tx_word", "k", "te", "to", "cal", "lane_up", "pw", "fc_pw")
INPUTS = ("psel", "penable", "pwrite", "paddr", "pwdata", "rx_word")


def unknown_bits(dut) -> int:
    """Output bits of vupe_link that read X or Z."""
    n = 0
    for name in OUTPUTS:
        s = str(getattr(dut, name).value)
        n += sum(1 for ch in s if ch not in "01")
    return n


async def reset_and_release(dut, loop) -> tuple[int, int]:
    """Inputs at 0 and rst_n low with no clock, then the clock and `loop` (an object with an async run()
    that serves the lanes and the bus at every falling edge and raises rst_n at the falling edge after
    its release_now is set) started; rst_n released after 5 clocks. Returns the output bits unknown
    during reset and 6 clocks after the release."""
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    during = unknown_bits(dut)
    cocotb.start_soon(Clock(dut.clk, CLK_NS, unit="ns").start())
    cocotb.start_soon(loop.run())
    for _ in range(5):
        await FallingEdge(dut.clk)
    loop.release_now = True              # the loop raises rst_n at its next falling edge
    for _ in range(6):
        await FallingEdge(dut.clk)
    return during, unknown_bits(dut)
