# Seltrim logic

The logic calibrates the bands, starts the loop, detects lock and loss of reference, changes the ratio and finds the
trim code. It is synthesisable SystemVerilog in rtl/, one module a file, with seltrim_logic at the top. The reference
domain is clocked by ref_clk. The register bus is taken on its rising edge, and everything else in the domain runs on
its falling edge, so every output to the analog blocks is a register that changes half a period away from the injected
edge. The sequencer, the trim search and the falling-edge count samples run on a gated copy of that edge, which stops
while the loop is locked with the trim search done. A second domain, clocked by div, holds the loss-of-reference
watchdog and gates the inj_en, cp_en and locked pins, so all three are right while the reference is stopped.

## 1 Modules

The modules are listed below with their function.

| Module | Function |
|---|---|
| seltrim_logic | top level, reset synchroniser of the reference domain, pin gating by the watchdog |
| seltrim_regs | register block on an 8-bit bus, rising edge |
| seltrim_monitor | free falling edge: lock monitor, reference activity count, clock enable |
| seltrim_clock_gate | the kit's clock gate (sky130_fd_sc_hd__dlclkp_1) on the inverted reference |
| seltrim_sequencer | band search, band table, starts, failed relock, loss of lock, trim search timing and majority count |
| seltrim_counts | Gray ring count sampled on both edges, ring edges a reference cycle |
| seltrim_trim | trim target and its decisions, code slewed 2 codes a cycle, early/late latch synchroniser |
| seltrim_watchdog | div domain: reference activity, lor, gate of the enables and the lock pin |
| seltrim_reset_sync | reset synchroniser, asserted at once and released on the clock |
| seltrim_sync | two-flop synchroniser |
| sky130_fd_sc_hd__dlclkp_1 | behavioural model of the clock gate, left out when SELTRIM_KIT_CELLS is defined |

## 2 Ports

The ports of seltrim_logic are given in the table below. The analog ports carry the names of seltrim_top in Seltrim
architecture, section 3.

| Port | Direction | Domain | Function |
|---|---|---|---|
| ref_clk | in | | 75 MHz reference from refin |
| div | in | | counter output, one rising edge every N ring edges |
| reset | in | async | active high, asserted at once and released through a synchroniser in each domain |
| rc0 to rc3 | in | ring | Gray count of core 1's rising edges, sampled on both edges of ref_clk through two flops |
| late | in | ring | early/late latch, 1 when ref_inj trails core 1's own edge |
| inwin | in | ring | detector lock-window flag of the last comparison |
| reg_address[2:0] | in | ref_clk | register address |
| reg_write_data[7:0] | in | ref_clk | write data, taken at the rising edge while reg_write is high |
| reg_write | in | ref_clk | write strobe |
| reg_read_data[7:0] | out | none | read data, combinational from reg_address |
| bin0 to bin2 | out | ref_clk fall | band code, band 0 fastest |
| nsel0 to nsel2 | out | ref_clk fall | N - 1 (3 to 7) |
| inj_en | out | ref_clk fall, gated by div | injection enable |
| cp_en | out | ref_clk fall, gated by div | detector and pump enable |
| preset | out | ref_clk fall | drives vctrl from the ladder tap |
| p0 to p5 | out | ref_clk fall | ladder tap, 0 lowest |
| bias_en | out | ref_clk fall | V-to-I enable |
| t0 to t4 | out | ref_clk fall | trim code, 16 at the middle |
| locked | out | ref_clk fall, gated by div | lock flag |
| lor | out | div | loss of reference |
| cal_fail | out | ref_clk fall | calibration or relock failed |

## 3 Registers

The register block holds seven 8-bit registers. Reads are combinational, so status can be read while the reference is
stopped. Writes are taken at the rising edge of ref_clk, from the third rising edge after reset falls.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | CONTROL | read/write | 0x03 | 0 enable, 1 trim search after a band search, 2 band search now (write 1), 3 trim search now (write 1) |
| 1 | RATIO | read/write | 0x07 | 2:0 N - 1; a write of 3 to 7 starts a ratio change, other values are ignored |
| 2 | TRIM | read/write | 0x10 | 4:0 trim code at the pins; a write sets the code, reached at 2 codes a cycle, and clears CONTROL bit 1 |
| 3 | LOCK_COUNT | read/write | 0x10 | cycles inside the window before lock is declared (0 acts as 1) |
| 4 | STATUS | read | | 0 locked, 1 lor, 2 cal_fail, 3 busy, 6:4 band in use |
| 5 | TABLE_INDEX | read/write | 0x00 | 3:0 entry of the band table shown in TABLE_DATA |
| 6 | TABLE_DATA | read | | band table entry |

The band table is read through TABLE_INDEX and TABLE_DATA with the entries below. They hold only what the starts use.
While the bands are searched the entries of 0 to 4 hold the signed count error of the nearest band so far.

| Index | Entry |
|---|---|
| 0 to 4 | N = 4 to 8: bit 7 the band holds the ratio, bit 6 confirmed by a count, 5:0 tap |
| 8 to 12 | band of N = 4 to 8 in bits 2:0 |
| 15 | common offset in taps, two's complement |

A confirmed ratio starts at its own tap. A ratio not yet confirmed starts at its tap plus the common offset, held inside
the ladder.

## 4 Sequences

Every sequence below runs on the falling edge of the reference. Cycle counts are reference cycles of the logic itself.
The settling times that follow a release belong to the loop and are given in section 8.

| Sequence | Steps | Cycles |
|---|---|---|
| Cold start | after reset or enable, bias on with the middle tap for 17 cycles, then the band search, the table and a start | about 515 to the release |
| Band search | ten counts with N = 8 and preset on: band 3 at taps 32, 0 and 63, then bands 0, 1, 2 and 4 to 7 at tap 32; each count follows 8 cycles of settling, 9 for the two that end in a slope | about 400 |
| Table | band 7 scored, then for each ratio the tap estimate and its acceptance | 48 |
| Start | inj_en and cp_en off, band and N from the table, the ratio's tap with preset one cycle later; 8 cycles of settling and a 32-cycle count; release if the count is in the window | 45 |
| Correction | a count outside the window gives the corrected tap in 4 cycles; 4 cycles of settling and a second count; a second miss jumps once more along the secant of the two counts (or the segment's slope where the counts lie fewer than 4 apart) and releases without a count | about 85 with the second count, 96 with the secant |
| Release | inj_en, then cp_en one cycle later with preset off (the counter holds all four cores at inj_en and releases them in phase) | 2 |
| Lock | lock declared after LOCK_COUNT consecutive cycles with inwin, lost after 8 consecutive cycles without it | 16 |
| Idle | locked with the trim search done: the sequencer's clock stops until a register write, a loss of lock or a lost reference | |
| Trim | after the first lock that follows a cold start or a band search asked for on the bus, five decisions from code 16, each the majority of 8 late readings after 16 cycles of settling; a start pauses the search, which resumes at the next lock | 120 while locked |
| Ratio change | a RATIO write runs a start for the new ratio from any running state, from the falling edge of the write's own cycle | as a start |
| Loss of lock | a start for the current ratio; if its tap lies in the outer eighth of the ladder (below 8 or above 55), a band search and a start | as a start |
| Failed relock | not locked 150 cycles (2 us) after cp_en: a band search and a start; a second failure sets cal_fail and holds the band with the loop running | |
| Loss of reference | handled in the div domain (section 6); on return, a start for the current ratio | as a start |

The logic has no view of vctrl. After a loss of lock, the start's count at the ratio's tap, with its correction,
finds the ladder tap at which the free-running ring meets N f_ref. That is where the loop holds vctrl, so this tap
stands for vctrl in the outer-eighth test.

The count window is 0 to 4 counts above the target 32 N, the same number of counts at every ratio, because the
start's frequency error times N must stay below a fixed fraction of a ring period (about 2 % at N = 8). A count below
the target is always corrected, so every start is on the fast side.

The trim search keeps the rules of the Seltrim design review, RP-2: a 5-bit binary search from code 16, each decision
the majority of 8 latch readings after 16 cycles of settling, and saturating ends. The code at the pins follows the
search by at most 2 codes (about 14 ps) a cycle, because the first decision moves it by 8 codes (58 ps at 7.2 ps a
step), which in one step moves the detector error out of the 50 ps relock window. A decision's ramp takes at most 4 of
the 16 settling cycles, and the return to code 16 at the start of a search at most 8. The search advances only in the
TRIM state, where the sequencer's timer counts the settling and the readings and its work register counts the late
ones. The trim block keeps the target, whose lowest set bit is the bit on trial, so a paused search needs no counter
of its own. A ratio change, a loss of lock or a returning reference pauses it with its decided bits and code, and the
decision under way settles again once the next lock is declared. A new search from code 16 begins only after a cold
start, a band search asked for through CONTROL, or a retrim.

The lock detector counts consecutive cycles with inwin and clears the count on any cycle without it. Once locked, the
same count runs over consecutive cycles without inwin. A steady error outside the window, such as a slip cycle that
repeats every reference period, never raises inwin and so never declares lock. The count is also cleared whenever
cp_en is low.

## 5 Band table arithmetic

The bands are chosen by comparing counts with the target. The band search gives the count C_b of each band at tap 32
and the counts A_0, A_32 and A_63 of band 3 at taps 0, 32 and 63. For each ratio the target is T = 32 N, and the band
whose count lies nearest T is chosen, a tie going to the slower band. Each band's count is compared with every ratio's
entry as it arrives, and the entry keeps the signed error T - C_b of the nearest band so far, held within 127 counts.
Where the errors have both reached 127 on the slow side the faster band is kept, and on the fast side the slower.

Because the bank changes only capacitance, every band shares band 3's tuning shape, taken as two straight segments.
Their slopes, in taps per unit of relative frequency, are k_down = 32 A_32 / (A_32 - A_0) and k_up = 32 A_32 / (A_63 -
A_32), found by restoring division one bit a cycle in the settling of the next count. Both saturate at 255, which
refuses the shape and every ratio with it, and a difference under 4 counts is taken as 0 to the same end. The tap of
each ratio is then 32 + k x / (1 - x) with x = (T - C_b) / T, computed as k (x + x^2) with the one shared 8 by 8
multiplier, and rounded up to the fast side by the adder that rounds a start's jumps, taken as a jump from tap 32
without a lean. The x^2 term refuses a band far too slow that x alone would place inside the ladder. A band holds the
ratio when the estimate lies no more than one tap beyond either end of the ladder (Seltrim design review, DR-4 and
DR-7). Where no band holds it, the ratio is marked refused, and a start at it sets cal_fail and holds the nearest band
without a retry.

A count outside the window at a start gives the correction k (T - C) / T taps, with the slope of the segment under the
present tap. A jump toward the middle tap can run on into the other segment, so it takes the smaller of the two slopes.
A second count outside the window is corrected along the secant through the two counts, (T - C_2) (p_2 - p_1) /
(C_2 - C_1) taps from the present tap p_2, in half taps up to 15.5 taps, by restoring division over 5 cycles. Where
the two counts did not move with the taps, or lie fewer than 4 counts apart, the segment's slope is used again.

Every jump leans to the fast side, where capture is wider. A downward jump takes three quarters of the step. The
second jump upward, which is released without a count, takes one and a half times the step, because the tuning curve
flattens toward the top of the ladder and the secant then falls short. A secant between a count below the target and
one above it interpolates, and its step is taken whole. A tap more than two taps beyond the ladder means the band is
wrong, and the bands are measured again once.

Drift is carried by one common offset register. A ratio counts as confirmed once a count has been made at it, and its
released tap is then written to its entry. At the release of a first visit the offset is set to the released tap less
the ratio's table tap, so every ratio not yet confirmed takes the whole drift of temperature or supply found there. A
confirmed ratio keeps its own tap, because moving it by another ratio's correction would only carry that ratio's table
error across.

Each product and each division step takes a cycle of its own, with the work register as the multiplier's second
operand, so that every path fits one reference cycle at the slow corner. A first correction takes 4 cycles from the
end of its count, and a secant 8.

## 6 Clock domains, clock gating and reset

The monitor keeps a 3-bit Gray count of reference cycles on the free falling edge. The div domain samples it through
two flops, and a count that has not changed for 4 div cycles sets lor. The Gray count is used instead of a toggle
because a div slower than the reference could otherwise sample a whole number of toggles and take a running reference
for a stopped one. The slowest ring that the logic runs (band 7 at tap 0 with N = 8) gives a div of about a sixth of
the reference, and the count would alias only below an eighth. During the band search N is 8, which keeps div at or
below about 2.2 times the reference even with band 0 at 1.3 GHz.

While lor is set, inj_en and cp_en are held low at the pins, so vctrl holds, and the locked pin is low. When lor rises
the div domain also toggles a loss flag, which the monitor takes through two flops once the reference returns. The
sequencer then drops its own enables, runs a start for the current ratio and answers on the same falling edge. The
pins stay gated until the answer has crossed back through two flops, so the old inj_en and cp_en never reach the
counter. The locked pin is the reference domain's lock flag ANDed with the watchdog's gate, so it clears at once when
bias_en falls, and while the reference is lost. For the same reason lor can only be raised while the ring runs.

The sequencer, the trim search and the falling-edge count samples run on the kit's clock gate, fed the inverted
reference. The gate latches its enable while ref_clk is high, so a register write taken on a rising edge clocks the
sequencer at the falling edge of the same cycle. The enable is low only in the LOCKED state with the trim search done
and its code at the target, and it rises for any register write, a lost lock seen by the monitor, a lost reference
seen through the loss flag, or enable cleared. The register write port, the reference activity count, the lock
monitor and the enable itself are on the free clock. For simulation and the generic synthesis rtl/ carries a
behavioural model of the cell. The flow defines SELTRIM_KIT_CELLS, which leaves the model out, and takes the cell from
the kit's Liberty.

Reset is asserted at once and released through a two-flop synchroniser in each domain, on the rising edge of ref_clk
and of div. The falling-edge and gated registers leave reset half a period after the rising edge that releases it,
and the flow times that recovery. Every crossing is used only after its second flop. The ring count is sampled on both
edges of ref_clk, its rising-edge sample taken again on the falling edge, so a ring of up to 2.4 GHz moves it by fewer
than 16 between samples. The constraints hold the delays of rc0 to rc3 between 0.2 ns and 0.2 ns plus one ring period
at the fastest ring (0.714 ns at 1.4 GHz), which bounds their skew.

## 7 Testbench

The testbench runs seltrim_logic in Icarus through cocotb and closes every loop around the phase-domain model
(model.loop.Loop) once a reference cycle. At each rising edge the logic's outputs are passed to the model, whose cycle
then drives div from its edge times, rc0 to rc3 from the running ring-edge count in Gray code, and late and inwin. The
ring count moves on twice a cycle, halfway at 1 ns and in full half a period later, so that a ring of more than 16
edges a cycle reaches the logic as the counter's code would. The bus waits out the reset synchronisers, two rising
edges after reset falls. The band search's counts and the clock enable are read inside the logic, because the table
holds neither. The reference can be stopped, in which case the model runs on with its reference missing. Relock and cold start are judged
on the detector error, from the ratio write or the reset to the first cycle after which the error stays within 50 ps
for at least 32 observed cycles. A relock must end within 1.5 us and a cold start within 10 us. Every case changes only
the model's parameters, starting from the stand-in parameters of model.params.example, never the logic.

The cases are listed below.

| Case | Checks |
|---|---|
| cold_start_lock | cold start at N = 8: lock, cold start time, status, every ratio accepted, trim within one step, glitch rules |
| cal_fail_impossible | every band too slow for 600 MHz: cal_fail at N = 8 alone, no second band search, a change to N = 7 locks and clears it |
| bands_a_count_apart | bands 5 and 6 one count apart above the N = 4 target: the band with the more central tap is chosen (DR-7) |
| bands_tied | bands 5 and 6 at equal counts: the tie goes to the slower band (DR-7) |
| bands_dr7_readings | bands at 312 and 289 MHz around 300 MHz are accepted, not refused (DR-7) |
| range_end_slow | ss-like parameters: cold start at 600 MHz and relock to 300 MHz (DR-4) |
| range_end_fast | ff-like parameters: cold start at 300 MHz and relock to 600 MHz (DR-4) |
| table_from_opposite_end | table taken 10 % slow and used 10 % fast: relocks within 1.5 us, corrected and drifted taps (SR-2, RP-3) |
| taps_straddle_window | counts one below, at the top of and one above the window: tap moved up, kept and moved down, relock within 1.5 us (RP-3) |
| trim_low_end | static offset of -110 ps gives code 0 (RP-2) |
| trim_high_end | offset of 105 ps gives code 30 (RP-2) |
| trim_saturates | offset of 200 ps stops at code 31 (RP-2) |
| trim_code_boundary | offset just above code 19's boundary gives code 19 (RP-2) |
| trim_code_boundary_below | offset just below it gives code 18 (RP-2) |
| trim_steps_in_window | offset of 69 ps searched from code 16: the detector error stays within 50 ps through every decision |
| trim_through_ratio_changes | ratio changes written from the first decision of the search on: every relock within 1.5 us, then the search ends within one step |
| steady_error_outside_window | leakage holds a steady error of three windows: no lock declared |
| table_across_knee | table from the cold end of slow stand-ins used at the hot end, where N = 8 needs 17 taps more and the table's slope is 2 to 5 times too steep: relock within 1.5 us without a band search |
| table_from_hot_end | table from the hot end of fast stand-ins used at the cold end, where jumps down cross the middle tap and one tap below it moves the ring by 3 %: all 20 ratio changes relock within 1.5 us without a band search |
| compliance_edge | the ring slows until band 1 runs out of range: lock lost near the compliance edge, band search, lock in band 0 (SR-5) |
| reference_stopped | reference stopped for 1 us: lor and not locked at the pins and in STATUS while stopped, enables off, vctrl held, start and relock on return (DR-3, SR-6) |
| every_ratio_change | all 20 ratio changes between 4 and 8: relock within 1.5 us, band and N from the table, band and N change only with inj_en and cp_en off, cp_en one cycle after inj_en (SR-4, RP-4) |
| relock_never | leakage beyond the pump after lock: one band search, then cal_fail with the band held and no further retry (DR-8) |
| registers | reset values, lock count, trim override (checked 12 cycles after the write, as the code slews), a refused ratio, enable off and on |
| fastest_band_count | fast stand-ins from the cold end run 54 % fast, so band 0 runs 1.30 GHz at the middle tap and band 3 1.25 GHz at the top, past 16 edges a cycle: every count of the band search within two edges of the ring's, and lock (RV-6) |
| gated_ratio_write | ratio write while the sequencer's clock is gated: the write wakes it, relock within 1.5 us, glitch rules (RD-2) |
| gated_reference_stopped | reference stopped while the clock is gated: lor and not locked at the pins and in STATUS, enables off, start and relock within 1.5 us on return (RD-2) |
| gated_lock_lost | the ring steps 10 % slow while the clock is gated: the monitor sees the loss of lock, wakes the sequencer, and a start locks again (RD-2) |

The reset test (benches/logic/reset_tb.sv) asserts reset before the first clock edge, holds it with both clocks running
and releases it at a seeded phase against ref_clk, with div at a seeded period (0.7 to 1.5 times the reference) and
phase. It samples every output at four points and prints whether bias_en has risen 50 cycles after the release.
benches/commands/logic_bench.py runs it at eight seeds and counts the output bits that are x or z (reset_x) and the runs that never
started (reset_stuck).

benches/commands/logic_bench.py runs the cases and the reset test and prints cases, failures, reset_x and reset_stuck. A case
that fails is reported by name and counted in failures. benches/commands/logic_relock.py runs the same harness for the model
bench: a cold start with the model at the opposite temperature and supply end, a retune, the 20 ratio changes from 16
starting phases each (the model's phase nudged by k/16 of a ring period before each write), and a cold start at the
corner alone.

## 8 Results

The logic bench figures below come from the model with the stand-in parameters of model.params.example, and the
synthesis figures from Yosys's generic cells. The model runs use the parameters that the model bench fitted on the
extracted array at each corner's own end, with the band table taken at the opposite temperature and supply end: tt at
25 C and 1.8 V (table at -40 C, 1.89 V), ss at 125 C and 1.71 V (table at -40 C, 1.89 V), and ff at -40 C and 1.89 V
(table at 125 C, 1.71 V). Every set has the counter's hold.

| Figure | Value | Run |
|---|---|---|
| cases, failures, reset_x, reset_stuck | 28, 0, 0, 0 | `signoff sim signoff/seltrim.toml logic -j 1`, about 30 s wall |
| cold start, typical stand-in | 6.83 us on the detector error, lock flag at 7.07 us | cold_start_lock |
| worst relock over the 20 changes, typical stand-in | 0.67 us | every_ratio_change |
| relock with a table 22 % off | 1.43, 1.25 and 0.75 us | table_from_opposite_end |
| worst relock over the 20 changes, fast stand-ins from the hot end | 1.41 us | table_from_hot_end |
| band 0 at 1.30 GHz | 554 edges in 32 cycles | fastest_band_count |
| relock from the gated clock | 0.67 us | gated_ratio_write |
| detector error through the trim search | at most 40.3 ps | trim_steps_in_window |
| lint | no warning | `verilator --lint-only -Wall rtl/*.sv --top-module seltrim_logic` |

The sizes below are Yosys's generic cells and flip-flops (`yosys -p "read_slang rtl/*.sv --top seltrim_logic; synth
-top seltrim_logic; stat"`, and with read_slang's --keep-hierarchy for the modules), run on commit c9ce5ce. The
flattened count includes the clock gate's latch, and the counts by module leave it out. The controller before this cut
(commit 4c6a503) is given for comparison. The cut moved the trim search's counters into the sequencer's timer and work
register, shares one adder among the ring count, the relock timeout and the late readings, rounds the table's
estimates with the adder that rounds a start's jumps, and takes a first visit from the entry's confirmation bit. The
logic bench and the model runs give the same figures as before it, to the last digit.

| Module | Cells | Flip-flops | Before this cut: cells, flip-flops |
|---|---|---|---|
| seltrim_sequencer | 3060 | 134 | 3141, 135 |
| seltrim_trim with its synchroniser | 119 | 13 | 201, 25 |
| seltrim_regs | 115 | 26 | 115, 26 |
| seltrim_monitor | 101 | 16 | 102, 16 |
| seltrim_counts | 73 | 20 | 73, 20 |
| seltrim_watchdog with its synchronisers | 34 | 18 | 34, 18 |
| seltrim_logic, its reset synchroniser and the clock gate | 13 | 2 | 13, 2 |
| whole logic, by module | 3515 | 229 | 3679, 242 |
| whole logic, flattened | 3568 | 230 | 3715, 243 |

The model runs (`benches/commands/logic_relock.py` on the params.json and params_far.json that the model bench
wrote at each corner, build/ref/model_CORNER, about 25 s wall each, on commit c9ce5ce) give the figures below, with
those of the controller before this cut. Each relock sweep holds 320 ratio changes, and a relock ends when the
detector error stays within 50 ps for 32 cycles.

| Corner | Worst relock | Relocks ended | Cold start | Before this cut: worst relock, cold start |
|---|---|---|---|---|
| tt | 1.25 us (8 to 4, phase 0) | 320 | 6.95 us | 1.25 us, 6.95 us |
| ss | 1.47 us (8 to 4, phase 0) | 320 | 8.15 us | 1.47 us, 8.15 us |
| ff | 1.44 us (4 to 6, phase 0) | 320 | 6.88 us | 1.44 us, 6.88 us |

The whole loop at tt (`signoff sim signoff/seltrim.toml loop --corner tt -j 1`, 29.9 minutes wall, with the RTL of
commit c9ce5ce, the drawn array extracted and every other block its schematic) still locks from the logic's release.
Its figures are those of the controller before this cut: largest detector error over the last 10 cycles 15.1 ps, lock
declared, reference spur -29.8 dBc (which misses the -32 dBc row, as it did before) and 5.4 % between the model and
the transistors on a phase step.

The flow bench (`signoff sim signoff/seltrim.toml flow -j 1` under `taskset -c 6,7`, stock OpenROAD flow on sky130hd,
two cores, commit 1ef975a, whose RTL differs from c9ce5ce only in two blank lines) gives the figures below. The power
is the flow's report_power at 75 MHz with the activity that the timer assumes without an activity file: every clock
toggles at its frequency, the other inputs at 0.1 of it, and the nets inside follow the cells' functions. It knows
nothing of the idle state, so it takes the gated clock as running. The controller before this cut is given for
comparison (one core, build/rtl/flow2 of commit 4c6a503).

| Figure | Value | Before this cut |
|---|---|---|
| DRC violations after detailed routing | 0 | 0 |
| antenna violations | 0 | 0 |
| worst setup slack at slow | +0.01 ns | +0.07 ns |
| worst hold slack at fast | +0.09 ns | +0.13 ns |
| cells (sky130hd, without fill and tap cells) | 4305 | 4003 |
| flip-flops | 229 | 242 |
| design area | 34,504 um2 | 32,836 um2 |
| power at 75 MHz, fast corner | 18.0 mW (clock tree 1.37, flip-flops 1.43, logic 15.2) | 16.4 mW (1.43, 1.56, 13.4) |
| power at 75 MHz, slow corner | 12.6 mW (clock tree 0.96, flip-flops 0.95, logic 10.7) | 11.4 mW (1.00, 1.04, 9.39) |
| wall time | 30.4 minutes on two cores | 45 minutes on one core, 18.0 on eight |

The mapped netlist is smaller than before (3631 sky130hd cells and 26,747 um2 after synthesis, against 3692 and
27,663 um2 for commit 4c6a503 with the same settings), but timing-driven global placement buffered 714 pins against
420, so the routed netlist holds 884 timing repair buffers against 532. Its first timing pass met a worst slack of
-0.85 ns against -0.31 ns, on paths that the later repairs fix (Seltrim runs, section 20). The worst setup path at slow
runs from the watchdog's gate through the STATUS read to reg_read_data[0], and it was the worst before as well. The
logic's power at the default activity is an upper bound, because the inputs of the multiplier and the table ports
change far less often than the timer assumes.

The flow now buffers only the input ports, because the output buffer on reg_read_data[0] cost that path 0.26 ns. The
flow bench with this setting (build/r4, `signoff sim signoff/seltrim.toml flow -j 1 --out build/r4` under
`taskset -c 5,6,7`, RTL of commit fa88539) gives the figures below, beside the run of the settings before it on the
same three cores (build/base, whose figures are those of the table above). Seltrim runs, section 20, gives the cost of
every setting tried and why detailed routing takes four passes.

| Figure | Outputs unbuffered (build/r4) | Inputs and outputs buffered (build/base) |
|---|---|---|
| DRC violations after detailed routing | 0 | 0 |
| antenna violations | 0 | 0 |
| worst setup slack at slow | +0.09 ns | +0.01 ns |
| worst hold slack at fast | +0.12 ns | +0.09 ns |
| cells (sky130hd, without fill and tap cells) | 4304 | 4305 |
| flip-flops | 229 | 229 |
| design area | 34,297 um2 | 34,504 um2 |
| power at 75 MHz, fast corner | 17.9 mW (clock tree 1.36, flip-flops 1.43, logic 15.1) | 18.0 mW (clock tree 1.37, flip-flops 1.43, logic 15.2) |
| power at 75 MHz, slow corner | 12.5 mW (clock tree 0.95, flip-flops 0.95, logic 10.6) | 12.6 mW (clock tree 0.96, flip-flops 0.95, logic 10.7) |
| wall time on three cores | 13.8 minutes | 22.5 minutes |
| CPU time of the flow's steps | 29.5 core-minutes | 48.7 core-minutes |

## 9 Limitations

The controller is not yet of customary size. It keeps every function and the model's relock and cold start figures
with 3,568 generic cells and 230 flip-flops, against 2,000 and 200. Syntheses of copies with one part taken out show
where the cells are: the shared multiplier with its operand and product selection holds about 505, the slopes' shape
and division about 145, the secant about 135, the table's read port about 130, and the jump's lean and rounding about
75. The rest of the sequencer's 3,060 cells is the band scoring, the count error with its saturation, the start tap
with the offset, the table's write port and the sequence itself, none of which a shared unit removes.

The start's arithmetic cannot move to serial units. The worst relock at ss (1.47 us, 8 to 4 at phase 0) is a first
visit after the retune that needs two counts and a secant, and it uses 110 of the 112 reference cycles in 1.5 us. N =
8, which was confirmed at the cold end, takes no drift from the others. A multiplier of half the size would take two
cycles a product, and that path has three products, one cycle more than it has left. The secant cannot go
either: in a bench run of the controller before this one without it, table_across_knee and table_from_hot_end failed
and the worst relock at ff was 4.53 us.

Of the 230 flip-flops, the per-ratio table of band, tap, acceptance and confirmation holds 55, the slopes 16, the
common offset 7, the first count's error 8, and the work register and timer 19. The ring count's samples on both
edges hold 20, the register block 26, and the monitor and the watchdog with their synchronisers 34. A controller of
200 flip-flops needs a start that keeps fewer of these, such as one without the secant's first error and the second
slope, and the relock figures at ss would have to be found again for it.

The tie case runs fixed seeds until the two bands read equal, because the reading of a rate that lies between two
counts depends on the ring's starting phase. A table taken at another process corner (the ss and ff stand-ins, about
45 % apart) is beyond the correction at some ratios: the tap falls off the ladder, the bands are measured again, and
that relock takes about 4.5 us.

The secant, its leans and the smaller slope toward the middle were set on the model's tuning shape, which interpolates
the log of the frequency linearly between five points, so its knees are sharper than the circuit's. They should be
checked again on the osc bench's measured curves at ss and ff.

The power figure assumes the sequencer's clock always runs. In the idle state 163 of the 229 flip-flops stop, so
the flow's figure is an upper bound for a locked loop.

The model reports inwin low for a cycle without a comparison, while the detector's flag holds its last comparison. If
the detector stopped comparing while the reference ran, the lock count would go on counting in the circuit, so that
case is covered only by the watchdog for a stopped reference.
