# ------------------------------------------------------------------------------
# build.py
# Icarus image of the logic for d_cosim
# ------------------------------------------------------------------------------

import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
WRAPPER = ROOT / "benches" / "cosim" / "seltrim_cosim.sv"
IMAGE   = "seltrim_cosim.vvp"

SEQUENCER = "logic_block.sequencer"
MONITOR   = "logic_block.monitor"
RATIOS    = (4, 5, 6, 7, 8)


class BuildError(RuntimeError):
    pass


@dataclass
class Start:
    """Where a start for `ratio` leaves the logic at its release."""
    ratio:       int
    band:        int
    tap:         int
    trim:        int
    table:       list      # (band, tap, holds) for N = 4 to 8
    band_counts: list      # ring edges in 32 reference cycles, bands 0 to 7 at the middle tap
    shape:       tuple     # band 3 at taps 0, 32 and 63

    def __post_init__(self):
        check_code("ratio", self.ratio, 4, 8)
        check_code("band", self.band, 0, 7)
        check_code("tap", self.tap, 0, 63)
        check_code("trim", self.trim, 0, 31)
        if len(self.table) != len(RATIOS) or len(self.band_counts) != 8 or len(self.shape) != 3:
            raise BuildError("a start needs 5 table entries, 8 band counts and 3 shape counts")
        for band, tap, _ in self.table:
            check_code("table band", band, 0, 7)
            check_code("table tap", tap, 0, 63)
        for count in list(self.band_counts) + list(self.shape):
            check_code("count", count, 1, 511)
        low, mid, high = self.shape
        if mid != self.band_counts[3]:
            raise BuildError(f"the shape's middle count {mid} differs from band 3's {self.band_counts[3]}")
        if not low < mid < high:
            raise BuildError(f"shape counts {self.shape} do not rise with the tap")
        if self.table[self.ratio - 4][:2] != (self.band, self.tap):
            raise BuildError(f"band {self.band} and tap {self.tap} differ from the table's entry for N = {self.ratio}")


def check_code(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise BuildError(f"{name} must be an integer from {low} to {high}, got {value!r}")


# ------------------------------------------------------------------------------
# Preload
# ------------------------------------------------------------------------------

def preload_lines(start, locked=False, wait=0):
    """Hierarchical assignments that put the logic at a start's release, or in lock.

    At a release the sequencer sits in the settling after a start's last tap
    jump, which releases without a count at the next falling reference edge.
    In lock it has declared lock with the loop running. Either way the trim
    search has ended at the given code, as after a ratio change. wait delays
    the release by that many reference edges. The reset synchronisers are
    preloaded as released, so that the preload is not cleared.
    """
    low, mid, high = start.shape
    lines = []

    def put(name, width, value):
        lines.append(f"{name} = {width}'d{value};")

    # reset released
    for block in ("logic_block.reset_ref_sync", "logic_block.watchdog.reset_div_sync"):
        put(f"{block}.meta_q", 1, 0)
        put(f"{block}.sync_q", 1, 0)

    # band table: the running ratio confirmed at its tap, the slopes from band 3
    for index, (band, tap, holds) in enumerate(start.table):
        confirmed = int(index == start.ratio - 4)
        put(f"{SEQUENCER}.table_band_q[{index}]", 3, band)
        put(f"{SEQUENCER}.entry_q[{index}]", 8, (int(bool(holds)) << 7) | (confirmed << 6) | tap)
    put(f"{SEQUENCER}.offset_q", 7, 0)
    put(f"{SEQUENCER}.k_down_q", 8, min(255, 32 * mid // (mid - low)))
    put(f"{SEQUENCER}.k_up_q", 8, min(255, 31 * mid // (high - mid)))

    # start after its last jump, one cycle before inj_en, or locked
    if locked:
        lines.append(f"{SEQUENCER}.state_q = {SEQUENCER}.LOCKED;")
        lines.append(f"{MONITOR}.state_q = {MONITOR}.HOLDING;")
        put(f"{SEQUENCER}.inj_en_q", 1, 1)
        put(f"{SEQUENCER}.cp_en_q", 1, 1)
    else:
        lines.append(f"{SEQUENCER}.state_q = {SEQUENCER}.START_SETTLE;")
        put(f"{SEQUENCER}.timer_q", 6, wait)
        put(f"{SEQUENCER}.pass_q", 2, 2)
    put(f"{SEQUENCER}.band_q", 3, start.band)
    put(f"{SEQUENCER}.tap_q", 6, start.tap)
    put(f"{SEQUENCER}.nsel_q", 3, start.ratio - 1)
    put(f"{SEQUENCER}.bias_en_q", 1, 1)
    put(f"{SEQUENCER}.preset_q", 1, int(not locked))
    put(f"{SEQUENCER}.need_trim_q", 1, 0)
    put("logic_block.regs.ratio_q", 3, start.ratio - 1)

    # trim search ended at the code
    put("logic_block.trim_search.target_q", 5, start.trim)
    put("logic_block.trim_search.code_q", 5, start.trim)
    return lines


def write_lines(writes):
    """A timed register-write process from (time_s, address, data) triples."""
    lines = ["initial begin"]
    now_ps = 0
    for time_s, address, data in sorted(writes):
        check_code("register address", address, 0, 7)
        check_code("register data", data, 0, 255)
        at_ps = round(time_s * 1e12)
        if at_ps <= now_ps:
            raise BuildError(f"register write at {time_s} s is not after the one before")
        lines += [f"    #{at_ps - now_ps} reg_address = 3'd{address};",
                  f"    reg_write_data = 8'd{data};",
                  "    reg_write = 1'b1;"]
        now_ps = at_ps
        # held for one reference cycle, so exactly one rising edge takes it
        lines += ["    #13333 reg_write = 1'b0;"]
        now_ps += 13333
    lines.append("end")
    return lines


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def build(folder, start=None, writes=None, locked=False, wait=0):
    """Compile rtl/ and the wrapper into folder/seltrim_cosim.vvp.

    start preloads the logic at a release (or in lock, with locked) that
    comes wait reference edges late, and writes is a list of (time_s,
    address, data) register writes.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources or not WRAPPER.is_file():
        raise BuildError(f"no logic sources in {ROOT / 'rtl'} or no wrapper {WRAPPER}")

    defines = []
    if start is not None:
        (folder / "preload.svh").write_text("\n".join(preload_lines(start, locked, wait)) + "\n")
        defines.append("-DSELTRIM_PRELOAD")
    if writes:
        (folder / "writes.svh").write_text("\n".join(write_lines(writes)) + "\n")
        defines.append("-DSELTRIM_WRITES")

    image = folder / IMAGE
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", *defines, "-I", str(folder), "-s", "seltrim_cosim",
               "-o", str(image), str(WRAPPER), *map(str, sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BuildError("iverilog is not on PATH") from None
    (folder / "cosim_build.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise BuildError(f"iverilog failed on the logic; see {folder / 'cosim_build.log'}:\n{tail}")
    return image
