# Seltrim logic

The logic calibrates the bands, starts the loop, detects lock and loss of reference, changes the ratio and finds the
trim code. It is synthesisable SystemVerilog in rtl/, one module a file, with seltrim_logic at the top. The reference
domain is clocked by ref_clk. A second domain, clocked by div, holds the loss-of-reference watchdog and drives the lor
and locked pins, so both are valid while the reference is stopped. Every output to the analog blocks is registered on
the falling edge of ref_clk, half a period away from the injected edge, and the counter retimes band, N and inj_en to
its own wrap.

## 1 Modules

The modules are listed below with their function.

| Module | Function |
|---|---|
| seltrim_logic | top level, falling-edge output registers, pin gating by the watchdog |
| seltrim_sequencer | band search, band table, starts, lock detection, failed relock, loss of lock |
| seltrim_counts | two-flop sampling of the Gray ring count rc0 to rc3, 32-cycle edge count |
| seltrim_divider | serial restoring divider, one quotient bit a cycle |
| seltrim_trim | 5-bit trim search on the early/late latch, code slewed 2 codes a cycle |
| seltrim_watchdog | div domain: reference activity, lor, locked pin, enable gate |
| seltrim_regs | register block on an 8-bit bus |
| seltrim_sync | two-flop synchroniser |

## 2 Ports

The ports of seltrim_logic are given in the table below. The analog ports carry the names of seltrim_top in Seltrim
architecture, section 3.

| Port | Direction | Domain | Function |
|---|---|---|---|
| ref_clk | in | | 75 MHz reference from refin |
| div | in | | counter output, one rising edge every N ring edges |
| reset | in | async | active high, clears both domains |
| rc0 to rc3 | in | ring | Gray count of core 1's rising edges, sampled through two flops |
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
| locked | out | div | lock flag |
| lor | out | div | loss of reference |
| cal_fail | out | ref_clk fall | calibration or relock failed |

## 3 Registers

The register block holds seven 8-bit registers. Reads are combinational, so status can be read while the reference is
stopped. Writes are taken at the rising edge of ref_clk.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | CONTROL | read/write | 0x03 | 0 enable, 1 trim search after a band search, 2 band search now (write 1), 3 trim search now (write 1) |
| 1 | RATIO | read/write | 0x07 | 2:0 N - 1; a write of 3 to 7 starts a ratio change, other values are ignored |
| 2 | TRIM | read/write | 0x10 | 4:0 trim code at the pins; a write sets the code, reached at 2 codes a cycle, and clears CONTROL bit 1 |
| 3 | LOCK_COUNT | read/write | 0x10 | cycles inside the window before lock is declared (0 acts as 1) |
| 4 | STATUS | read | | 0 locked, 1 lor, 2 cal_fail, 3 busy, 6:4 band in use |
| 5 | TABLE_INDEX | read/write | 0x00 | 4:0 entry of the band table shown in TABLE_DATA |
| 6 | TABLE_DATA | read | | band table entry |

The band table is read through TABLE_INDEX and TABLE_DATA with the entries below. Counts are ring edges in 32
reference cycles and take nine bits, so their top bits are read apart.

| Index | Entry |
|---|---|
| 0 to 7 | count of band 0 to 7 at the middle tap, bits 7:0 |
| 8, 9, 10 | count of the shape band (band 3) at taps 0, 32 and 63, bits 7:0 |
| 11 | bit 8 of the band counts, bit b for band b |
| 12 | bit 8 of the shape counts, tap 0 in bit 0 |
| 16 to 20 | tap of the next start at N = 4 to 8 |
| 24 to 28 | band of N = 4 to 8 in bits 2:0, bit 7 set when the band holds the ratio |

## 4 Sequences

Every sequence below runs in the reference domain. Cycle counts are reference cycles of the logic itself. The settling
times that follow a release belong to the loop and are given in section 8.

| Sequence | Steps | Cycles |
|---|---|---|
| Cold start | after reset or enable, bias on with the middle tap for 17 cycles, then the band search, the table and a start | about 550 to the release |
| Band search | ten counts with N = 8 and preset on: band 3 at taps 32, 0 and 63, then the other seven bands at tap 32; each count follows 8 cycles of settling | about 420 |
| Table | for each ratio and band, the tap that sets the count to 32 N, the band needing the most central tap, and its acceptance | 48 |
| Start | inj_en and cp_en off, band, N and the ratio's tap with preset; 8 cycles of settling and a 32-cycle count; release if the count is in the window | 45 |
| Correction | a count outside the window gives the corrected tap; 4 cycles of settling and a second count; a second miss jumps once more along the secant of the two counts (or the segment's slope where the counts lie fewer than 4 apart) and releases without a count | 90 with the second count, 91 with the segment's slope |
| Release | inj_en, then cp_en one cycle later with preset off (the counter holds all four cores at inj_en and releases them in phase) | 2 |
| Lock | lock declared after LOCK_COUNT consecutive cycles with inwin, lost after 8 consecutive cycles without it | 16 |
| Trim | after the first lock that follows a cold start or a band search asked for on the bus, five decisions from code 16, each the majority of 8 late readings after 16 cycles of settling; a start pauses the search, which resumes at the next lock | 120 while locked |
| Ratio change | a RATIO write runs a start for the new ratio from any running state | as a start |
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
the majority of 8 latch readings after 16 cycles of settling, and saturating ends. Two rules were added. The code at
the pins follows the search by at most 2 codes (about 14 ps) a cycle, because the first decision moves it by 8 codes
(58 ps at 7.2 ps a step), which in one step moves the detector error out of the 50 ps relock window. A decision's ramp
takes at most 4 of the 16 settling cycles, and the return to code 16 at the start of a search at most 8, so the search
is no longer. The search advances only in the TRIM state. A ratio change, a loss of lock or a returning reference
pauses it with its decided bits and code, and the decision under way settles again once the next lock is declared.
Ratio changes written more often than the search's 120 cycles therefore cannot keep it from ending. A new search from
code 16 begins only after a cold start, a band search asked for through CONTROL, or a retrim.

The lock detector counts consecutive cycles with inwin and clears the count on any cycle without it. A steady error
outside the window, such as a slip cycle that repeats every reference period, never raises inwin and so never declares
lock. The count is also cleared whenever cp_en is low.

## 5 Band table arithmetic

The band search gives the count C_b of each band at tap 32 and the counts A_0, A_32 and A_63 of band 3 at taps 0, 32
and 63. Because the bank changes only capacitance, every band shares band 3's tuning shape, taken as two straight
segments through these three points. For ratio N the target is T = 32 N, and band b needs the band-3 count
X = T A_32 / C_b. The tap is then 32 + 31 (X - A_32) / (A_63 - A_32) on the upper segment and
32 - 32 (A_32 - X) / (A_32 - A_0) on the lower one.

The divisions run once, during the band search. The divider forms A_32 / C_b with 10 fraction bits for each band and
the two slopes 31 / (A_63 - A_32) and 32 / (A_32 - A_0) with 8 fraction bits. The table then needs one 16 by 12 bit
product a band, pipelined at one band a cycle over six stages so that every stage fits one reference cycle at the slow
corner, and tap estimates carry 4 fraction bits. The rules are as follows:
- A band holds the ratio when its tap lies within the ladder with half a tap and two counts of margin
  (Seltrim design review, DR-4 and DR-7). Where no band holds it, the ratio is marked refused, and a start at it
  sets cal_fail and holds the nearest band without a retry.
- The chosen band is the one whose tap lies nearest the middle of the range (tap 31.5). A tie goes to the slower band.
- The tap is the estimate rounded up, which is the fast side.
- The shape is refused, and every ratio with it, when A_63 - A_32 or A_32 - A_0 is under 4 counts.

A count outside the window at a start gives the correction (T - C) A_32 / C_b in band-3 counts, which the slope of the
segment under the present tap turns into taps. A jump toward the middle tap can run on into the other segment, so it
takes the smaller of the two slopes in taps a count, and a jump down then ends short, on the fast side. With a table
taken at the hot end and used at the cold end, the upper slope is about three times the true one, and a jump down from
tap 33 at N = 7 otherwise lands at tap 5, below the lower knee. A second count outside the window is corrected along
the secant through the two counts, (T - C_2) (p_2 - p_1) / (C_2 - C_1) taps from the present tap p_2, because the
straight segments can be several times off away from the middle tap, most of all with a table taken at the other
temperature end. A small divider in the sequencer forms it with 2 fraction bits at three quotient bits a cycle, and
the fourth cycle applies it from registers, so it takes the same four cycles as the first correction's products. Where
the two counts did not move with the taps, or lie fewer than 4 counts apart, the segment's slope is used again. Counts
a few apart read a slope that is off by their own step of one count, and a secant through taps 44 and 43 sent the ss
cold start to tap 40, 1.3 % slow. The fallback to the segment's slope is decided in the secant's first cycle, so that
path takes 5 cycles instead of 4.

Every jump leans to the fast side, where capture is wider. A downward jump takes three quarters of the step. The
second jump upward, which is released without a count, takes one and a half times the step, because the tuning curve
flattens toward the top of the ladder and the secant then falls short. A secant between a count below the target and
one above it interpolates, and its step is taken whole. On the steep part of the curve at the cold end one tap moves
the ring by about 3 %, more than the 1.8 % window at N = 7, and a lean of a quarter step there kept the release one
tap too fast (3.6 %), where the ring slipped and did not capture. The corrected tap is written back to the ratio's
entry, so the next start at that ratio begins there. A tap more than two taps beyond the ladder means the band is
wrong, and the bands are measured again once.

A ratio counts as confirmed once a count has been made at it. Ratios not yet confirmed share the table as their
reference, so every correction made during the first visit to one of them moves the taps of the others by the same
number of taps, one cycle after its own entry is written. A start in that cycle takes its tap already moved. The
others therefore take the whole drift of temperature or supply found at a first visit, from the table's tap to the
released one, and not only its first step. A confirmed ratio keeps its own tap, because moving it by another ratio's
correction would only carry that ratio's table error across. An earlier model run with a rule that moved every ratio
by any correction of four taps or more passed the errors of the straight segments back and forth between ratios, and
278 of 320 relocks at the cold end needed a second count, against 4 of 320 when only ratios not yet confirmed were
moved.

## 6 Clock domains and loss of reference

The reference domain keeps a 4-bit Gray count of its cycles. The div domain samples it through two flops, and a count
that has not changed for 4 div cycles sets lor. The Gray count is used instead of a toggle because a div slower than
the reference could otherwise sample a whole number of toggles and take a running reference for a stopped one. During
the band search N is 8, which keeps div at or below about 1.5 times the reference.

While lor is set, inj_en and cp_en are held low at the pins, so vctrl holds, and the locked pin is low. When lor rises
the div domain also toggles a loss flag, which the reference domain sees once the reference returns. It then drops its
own enables, runs a start for the current ratio and answers on the falling edge. The pins stay gated until the answer
has crossed back, so the old inj_en and cp_en never reach the counter. The locked pin is the div domain's copy of the
lock flag, ANDed with the reference domain's own flag, which clears it at once when bias_en falls and div stops with
the ring. For the same reason lor can only be raised while the ring runs.

## 7 Testbench

The testbench runs seltrim_logic in Icarus through cocotb and closes every loop around the phase-domain model
(model.loop.Loop) once a reference cycle. At each rising edge the logic's outputs are passed to the model, whose cycle
then drives div from its edge times, rc0 to rc3 from the running ring-edge count in Gray code, and late and inwin. The
reference can be stopped, in which case the model runs on with its reference missing. Relock and cold start are judged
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

The reset test (benches/logic/reset_tb.sv) asserts reset before the first clock edge, holds it for 100 ns with both
clocks running, releases it and samples every output at four points. It counts the output bits that are x or z.

benches/commands/logic_bench.py runs the cases and the reset test and prints cases, failures and reset_x for the logic
rows. A case that fails is reported by name and counted in failures. benches/commands/logic_relock.py runs the same
harness for the model bench: a cold start with the model at the opposite temperature and supply end, a retune, the 20
ratio changes from 16 starting phases each (the model's phase nudged by k/16 of a ring period before each write), and a
cold start at the corner alone.

## 8 Results

The logic bench figures below come from the model with the stand-in parameters of model.params.example, and the
synthesis figures from Yosys's generic cells. The model runs use the parameters that the model bench fitted on the
extracted array at each corner's own end, with the band table taken at the opposite temperature and supply end: tt at
25 C and 1.8 V (table at -40 C, 1.89 V), ss at 125 C and 1.71 V (table at -40 C, 1.89 V), and ff at -40 C and 1.89 V
(table at 125 C, 1.71 V). Every set has the counter's hold.

| Figure | Value | Run |
|---|---|---|
| cases, failures, reset_x | 24, 0, 0 | `signoff sim signoff/seltrim.toml logic --corner tt`, 17 to 26 s wall |
| cold start, typical stand-in | 7.35 us on the detector error, lock flag at 7.64 us | cold_start_lock |
| worst relock over the 20 changes, typical stand-in | 0.68 us | every_ratio_change |
| relock with a table 22 % off | 1.32, 1.40 and 0.76 us | table_from_opposite_end |
| worst relock over the 20 changes, fast stand-ins from the hot end | 1.41 us | table_from_hot_end |
| detector error through the trim search | at most 40.3 ps | trim_steps_in_window |
| synthesis | 7140 generic cells | `yosys -p "read_slang rtl/*.sv --top seltrim_logic; synth -top seltrim_logic"` |
| lint | no warning | `verilator --lint-only -Wall rtl/*.sv --top-module seltrim_logic` |

The model runs (`benches/commands/logic_relock.py` on the params.json and params_far.json that the model bench wrote at
each corner, build/coord/int/model2_CORNER, 21 to 29 s wall each) give the figures below. The logic before the rules of
section 5 on the smaller slope toward the middle, the interpolating secant, the 4-count secant and the whole first-visit
drift is given for comparison. Each relock sweep holds 320 ratio changes, and a relock ends when the detector error
stays within 50 ps for 32 cycles.

| Corner | Worst relock | Relocks ended | Cold start | Before: worst relock, ended, cold start |
|---|---|---|---|---|
| tt | 1.29 us (4 to 7, phase 0) | 320 | 7.47 us | 1.29 us, 320, 7.47 us |
| ss | 1.47 us (4 to 5, phase 0) | 320 | 8.81 us | 1.56 us (4 to 6, phase 0), 320, 8.69 us |
| ff | 1.44 us (4 to 7, phase 0) | 320 | 7.40 us | 4.53 us (every change to or from N = 7), 194, 7.40 us |

Before these rules, every change to or from N = 7 at ff failed after the first one. The change from 5 to 7 at phase 0
released at tap 27 in band 2 (7.7 % fast), slipped, and the failed relock measured the bands again at the cold end.
The new table put N = 7 in band 3 at tap 28 (1.9 % slow), where tap 29 is 1.0 % fast and tap 30 3.6 % fast. The secant
through taps 28 and 30 gave about 1.3 taps down, its three-quarter lean kept tap 30, and the ring slipped at every
release. At ss the first visit to N = 6 took two counts and a secant jump from tap 44 to 51 in band 2, and the loop
took 22 cycles after the release to bring the error within 50 ps, so the relock ended at 1.56 us. With the whole
drift carried, N = 6 now starts at tap 49 and needs one correction (1.21 us), and N = 7 none.

## 9 Limitations

The tie case runs fixed seeds until the two bands read equal, because the reading of a rate that lies between two
counts depends on the ring's starting phase. A table taken at another process corner (the ss and ff stand-ins, about
45 % apart) is beyond the correction at some ratios: the tap falls off the ladder, the bands are measured again, and
that relock takes about 4.5 us.

The margin at ss is small. A first visit that needs two counts and a secant jump releases 95 cycles after the
write, and the loop then takes 13 to 22 cycles to bring the detector error within 50 ps, against 112 cycles for 1.5
us. The worst relocks at ss (1.47 us, 4 to 5 and 4 to 8 at phase 0) are these first visits after the retune, and
N = 8, which was confirmed at the cold end, takes no drift from the others.

The secant, its leans and the smaller slope toward the middle were set on the model's tuning shape, which interpolates
the log of the frequency linearly between five points, so its knees are sharper than the circuit's. They should be
checked again on the osc bench's measured curves at ss and ff.

The model reports inwin low for a cycle without a comparison, while the detector's flag holds its last comparison. If
the detector stopped comparing while the reference ran, the lock count would go on counting in the circuit, so that
case is covered only by the watchdog for a stopped reference.
