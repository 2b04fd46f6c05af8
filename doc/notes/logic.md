# kloramp conversion logic

## 1 Design

The logic is kloramp_seq, the sequencer shared by a row, and kloramp_column, one per column, both under kloramp_ctrl. The sequencer runs a fixed schedule of 1816 counts of the 100 MHz clock after each start pulse and drives the analog controls from registers, so no control line glitches when the phase changes. The column synchronises comp in two stages, runs an 11-bit up/down counter modulo 2048 and clips the difference to 10 bits. Each count window is delayed through as many stages as the comparator, so the synchroniser latency cancels between the two ramps and a trip in the last count of a ramp is still counted (design review, R7).

A reset synchroniser in the sequencer gives asynchronous assertion and synchronous release, and its output resets the columns too. The design holds 59 flip-flops after Yosys, because the phase register is re-encoded one-hot and test_en shares the flip-flop of the test state.

## 2 Ports

The ports of kloramp_ctrl are listed below. Every output comes straight from a flip-flop.

| port       | dir | width | reset level | function                                      |
|------------|-----|-------|-------------|-----------------------------------------------|
| clk        | in  | 1     |             | 100 MHz count clock                           |
| rst_n      | in  | 1     |             | asynchronous reset, active low                |
| start      | in  | 1     |             | starts a conversion, sampled in idle only     |
| test_mode  | in  | 1     |             | test mode, sampled with start only            |
| comp       | in  | 1     |             | comparator, 1 when the ramp is above the column |
| int_rst    | out | 1     | 1           | integrator reset, ramp held or returning      |
| az         | out | 1     | 0           | comparator auto-zero                          |
| sel_col    | out | 1     | 0           | col_in onto the comparator                    |
| sel_tst    | out | 1     | 0           | test_bus onto the comparator                  |
| test_en    | out | 1     | 0           | ramp onto test_out, changes at count 0 only   |
| code       | out | 10    | 0           | result                                        |
| code_valid | out | 1     | 0           | result valid                                  |

## 3 Schedule

E0 is the rising clock edge at which start is first sampled high, and count c is the period from E0 + c T to E0 + (c + 1) T with T = 10 ns. Every output changes at the rising edge that begins a count. The phases begin at the counts given below.

| phase | first count | time after E0 (ns) | int_rst | az                  | counter              |
|-------|-------------|--------------------|---------|---------------------|----------------------|
| RST0  | 0           | 0                  | 1       | 1                   | cleared              |
| PRE   | 32          | 320                | 0       | 1, 0 from count 158 | held                 |
| RET0  | 160         | 1600               | 1       | 0                   | held                 |
| PRAMP | 200         | 2000               | 0       | 0                   | down until trip      |
| RET1  | 456         | 4560               | 1       | 0                   | held                 |
| DRAMP | 496         | 4960               | 0       | 0                   | up until trip        |
| RET2  | 1776        | 17760              | 1       | 0                   | held, result latched |
| idle  | 1816        | 18160              | 1       | 0                   | held                 |

az falls at count 158, two counts before int_rst rises at the end of PRE. The az_h row line across 128 columns falls in about 24 ns at ss_hot, so auto-zero has opened at the far column before the ramp turns, and the auto-zero level sits 2 LSB lower than with az ending on the return.

A comparator edge inside count k of a ramp counts k, so N_rst runs from 0 to 255 and N_sig from 0 to 1279, with 256 and 1280 when the comparator does not trip. The ramp counts begin at count 200 (PRAMP) and count 496 (DRAMP). comp must be low before each ramp begins, because a 1 still present at the end of the first ramp count reads as a trip in count 0. After the first trip the counter stays frozen to the end of the window, so chatter is ignored. The counter steps on the edges E_s + (L + 1) T to E_s + (L + n) T, where E_s is the ramp's first edge, L = 2 is the synchroniser latency and n is the ramp length.

The result v = N_sig - N_rst (modulo 2048) is clipped as follows: 0 to 1023 is the code, 1024 to 1535 gives 1023 and 1536 to 2047 gives 0. code and code_valid change at E0 + 1816 T. code_valid falls at E0 + T and code keeps its value until the next result. The next start can be sampled at E0 + 1817 T at the earliest.

The column of a bench can step to its signal level anywhere in RET1 (counts 456 to 495), after the ramp has returned.

## 4 Test mode

test_mode is sampled with start and sets the test state of the conversion. The multiplexer keeps col_in through RST0 to PRAMP so that auto-zero and the reset ramp see the column reset level (design review, R2 and R8). test_en is loaded at the same edge, so it equals the test state of the conversion under way and keeps it in idle until the next start. It changes only at count 0, while int_rst holds the ramp at V0, and the charge on test_out is shared with the bus there and never during a ramp (design review, R9). A test_mode change inside a conversion takes effect at the next start and moves no code of the conversion under way. The edges of a test conversion are listed below, and the select edges are break-before-make.

| edge                | count |
|---------------------|-------|
| test_en rises       | 0     |
| sel_col falls       | 456   |
| sel_tst rises       | 457   |
| sel_tst falls       | 1816  |
| sel_col rises       | 1817  |

test_en falls at count 0 of the next normal conversion.

## 5 Reset

While rst_n is low every output is at its reset level (table in section 2), asserted without a clock. The synchroniser releases the logic at the second rising edge after rst_n rises, and sel_col rises at the third. start is ignored until then.

## 6 Co-simulation

### 6.1 Libraries

Four Verilator libraries are built by scripts/build_cosim.sh, each in its own folder under build/cosim/ and copied to build/cosim/. Each contains one kloramp_seq and N kloramp_column instances (kloramp_ctrl itself for N = 1). One library takes about 17 s to build. The libraries are listed below.

| library          | columns | in_vec bits | out_vec bits |
|------------------|---------|-------------|--------------|
| kloramp_row1.so  | 1       | 5           | 16           |
| kloramp_row2.so  | 2       | 6           | 26           |
| kloramp_row3.so  | 3       | 7           | 36           |
| kloramp_row5.so  | 5       | 9           | 56           |

### 6.2 Vector order

The vectors are given below, highest bit first. The bracketed node lists of the d_cosim instance take the same order, first node to highest bit.

| vector  | bits, highest first                                                                  |
|---------|--------------------------------------------------------------------------------------|
| in_vec  | clk, rst_n, start, test_mode, comp[N-1], ..., comp[0]                                |
| out_vec | int_rst, az, sel_col, sel_tst, test_en, code_valid, code of column N-1 [9:0], ..., code of column 0 [9:0] |

The order was checked with known codes in every column of each library (section 7.2).

### 6.3 Settings

The settings below worked with the clock at 100 MHz and vddl at 1.2 V. The bridge thresholds should follow vddl / 2 at other corners.

| item       | setting                                                                   |
|------------|---------------------------------------------------------------------------|
| clock      | pulse(0 1.2 0 0.2n 0.2n 4.8n 10n) through 1 kOhm into the bridge input    |
| adc_bridge | in_low = in_high = 0.6 V, rise_delay = fall_delay = 10 ps                 |
| d_cosim    | delay = 10 ps                                                             |
| dac_bridge | out_low 0, out_high 1.2 V, t_rise = t_fall = 0.2 ns                       |
| transient  | tran 1n, no maximum step                                                  |

An output reaches mid-swing 0.16 ns to 0.22 ns after the clock's mid-edge. start, rst_n and test_mode must change in the middle of a clock period, because an input crossing on the same instant as a clock edge is taken in either order.

Verilator starts with every register at 0 and sees no reset edge, so the outputs read 0 (int_rst too) until the first rising clock edge with rst_n low. rst_n must be held low for at least two clock edges.

Two d_cosim instances of the same library in one deck crash ngspice (segmentation fault after a warning about a duplicate cm_irreversible value), so a deck uses one library with as many columns as it needs.

The clock alone sets the time-point count. A pulse clock with 0.2 ns edges gives about 25 points a period with or without the bridge (49,184 points for 19.5 us), 2 ns edges give 35,000, and a sine source gives 1,958.

### 6.4 Deck lines

The essential lines of the row5 smoke deck follow. Each comparator is a PWL source that trips in the middle of a chosen count and falls in the next return phase, and the code bits are read at the end of the run.

```
vclk   clk_s 0 pulse(0 1.2 0 0.2n 0.2n 4.8n 10n)
rclk   clk_s clk 1k
vrst   rst_s 0 pwl(0 0 195n 0 195.2n 1.2)
rrst   rst_s rst_n 1k
vstart start_s 0 pwl(0 0 995n 0 995.2n 1.2 1005n 1.2 1005.2n 0)
rstart start_s start 1k
vtm    tm_s 0 0
rtm    tm_s test_mode 1k
* column 0: PRAMP trip in count 100, DRAMP trip in count 228 (E0 = 1000.1 ns)
vcmp0  cmp0_s 0 pwl(0 0 4005.1n 0 4005.3n 1.2 5660.1n 1.2 5660.3n 0
+                   8245.1n 0 8245.3n 1.2 18860.1n 1.2 18860.3n 0)
rcmp0  cmp0_s cmp0 1k
* columns 1 to 4 alike

abr  [clk rst_n start test_mode cmp4 cmp3 cmp2 cmp1 cmp0]
+    [d_clk d_rst_n d_start d_test_mode d_cmp4 d_cmp3 d_cmp2 d_cmp1 d_cmp0] bridge_in
acos [d_clk d_rst_n d_start d_test_mode d_cmp4 d_cmp3 d_cmp2 d_cmp1 d_cmp0]
+    [d_int_rst d_az d_sel_col d_sel_tst d_test_en d_code_valid
+     d_c4_9 d_c4_8 ... d_c4_0 d_c3_9 ... d_c0_0] row
aout [d_int_rst d_az ... d_c0_0] [int_rst az ... c0_0] bridge_out

.model bridge_in  adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=0.2n t_fall=0.2n)
.model row        d_cosim(simulation="build/cosim/kloramp_row5.so" delay=10p)

.control
set num_threads=1
tran 1n 19.5u
let last = length(time) - 1
let code0 = (v(c0_0)[last] gt 0.6) * 1 + (v(c0_1)[last] gt 0.6) * 2 + ... + (v(c0_9)[last] gt 0.6) * 512
.endc
```

The rising edges fall at 0.1 ns + k 10 ns, start is sampled at 1000.1 ns, and a trip in count k of PRAMP is placed at E0 + (200 + k + 0.5) T.

## 7 Verification

### 7.1 Icarus testbench

tests/logic/kloramp_ctrl_tb.sv drives kloramp_ctrl with an ideal comparator that trips a chosen fraction of a period into a chosen count of each ramp and falls at each return. Every conversion checks every output in every count against section 3 and the code against the clipped difference. No output may be unknown from the first clock edge on, sel_col and sel_tst may never be high together, and test_en may change only where az rises (count 0) or under reset. A test_en edge inside a ramp makes the ideal comparator trip six counts late, as the charge of test_out would, so a misplaced test_en also moves the code. The cases are listed below, and all 59 pass.

| group              | cases                                                                                       |
|--------------------|---------------------------------------------------------------------------------------------|
| reset              | power-up with no unknown output, reset inside PRAMP, reset inside DRAMP in test mode, conversion after reset |
| codes              | 512, 1, 0, 1023, trips at 0.02 and 0.98 of a count, chatter after the signal trip           |
| last counts        | reset trip in counts 255 and 254, signal trip in counts 1279 and 1278, reset trip in count 0 |
| clip               | v = 1024, 1280 (no signal trip), 1024 (no trips), -1, -256                                  |
| test mode          | break-before-make at both ends, test_mode dropped inside a conversion, normal conversion after it and after test mode |
| test_mode changes  | a normal and a test conversion without a change, then test_mode inverted for 8 counts inside each of RST0, PRE, RET0, PRAMP, RET1, DRAMP, RET2 and idle, and inverted inside each of the seven conversion phases until idle, in both modes, each code against the unchanged conversion |
| start              | a start pulse inside a conversion is ignored                                                |

Planted design slips were each caught by at least one case: windows without the latency delay, one stage of delay, no freeze after the first trip, swapped clip ends, make-before-break selects, int_rst reset to 0, a 127-count PRE, synchronous reset and a multiplexer that follows test_mode live.

The same testbench compiled against the earlier sequencer, in which test_en followed test_mode one count late, fails 32 of the 59 cases: all 30 test_mode changes, test_mode dropped inside a conversion and reset inside DRAMP in test mode. In the four cases with an edge inside PRAMP or DRAMP the code moved too (466 and 478 against 472).

### 7.2 Co-simulation smoke test

The row5 smoke deck converts the five cases below in one conversion, and all five codes read back as expected. The row1, row2 and row3 libraries give the same codes for their columns. A one-column run in test mode put the select edges at counts 456, 457 and 1816 as in section 4.

| column | PRAMP trip count | DRAMP trip count | v     | code |
|--------|------------------|------------------|-------|------|
| 0      | 100              | 228              | 128   | 128  |
| 1      | 110              | 700              | 590   | 590  |
| 2      | 120              | 1143             | 1023  | 1023 |
| 3      | 130              | none             | 1150  | 1023 |
| 4      | 140              | 120              | -20   | 0    |

The measured edges of int_rst, az and code_valid fell at E0 plus the counts of section 3, 0.16 ns to 0.22 ns late. One conversion of the row5 deck takes 4.5 s to 5.7 s of CPU.

### 7.3 Place and route

scripts/logic_flow.sh runs the kit's stock OpenROAD flow on kloramp_ctrl (make logic-flow, and the logic_flow bench of the sign-off). The settings are in flow/kloramp_ctrl. Synthesis reads the SystemVerilog through the flow's slang front end. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners of the kit with 0.1 ns of setup and hold margin, and the SDC holds a 10 ns clock, 0.2 ns of setup uncertainty, input and output budgets of 2 ns and a derate of 5 % (early 0.95, late 1.05) on cell and net delays. The clock tree is built with clusters of 8 and a buffer every 50 um, because the kit's fanout limit of 8 binds the tree too. The routed design is then timed at each corner in its own OpenROAD session with the flow's OpenRCX extraction, and kloramp/logic_flow.py reads the reports. The script fails when the extraction leaves a signal net without parasitics, wholly or partly. The only unannotated drivers are the outputs of the five clock-tree dummy loads (clkload0 to clkload4), which drive no net.

The results are given below (make logic-flow, 194 s of CPU). The same extraction serves both corners, so the fast corner is not timed with minimum RC. Hold checks on comp and rst_n are dropped in the SDC, because both are asynchronous and enter through synchronisers.

| figure                                | value       |
|---------------------------------------|-------------|
| standard cells (flip-flops)           | 354 (59)    |
| cell area                             | 5,940 um2   |
| core                                  | 120.0 x 117.2 um |
| violations after detailed routing     | 0           |
| setup slack, slow corner              | 6.27 ns     |
| hold slack, slow corner               | 0.37 ns     |
| setup slack, fast corner              | 7.17 ns     |
| hold slack, fast corner               | 0.13 ns     |

### 7.4 Mode change in the whole circuit

The adc_mode bench converts the five adc_inl levels (0.04, 0.25, 0.46, 0.67 and 0.88 V above the reset level) at tt, first in a normal conversion and then in one in which test_mode rises in DRAMP count 594, a few counts before the 0.46 V column trips, and falls in RET2. Its codes in the clean-clone CI run of the datasheet (section 6.2, extracted buffer and comparator) are listed below, with those of an earlier run of the same deck with a co-simulation library built from the sequencer before the fix of section 8, on the schematic comparator and the first buffer layout.

| column level (V) | normal | test_mode raised in DRAMP | same, earlier sequencer |
|------------------|--------|---------------------------|-------------------------|
| 0.04             | 41     | 41                        | 41                      |
| 0.25             | 257    | 257                       | 257                     |
| 0.46             | 473    | 472                       | 467                     |
| 0.67             | 688    | 688                       | 689                     |
| 0.88             | 904    | 904                       | 904                     |

The largest code change (mode_change row, at most 1 LSB) is 1 LSB, against 6 LSB with the earlier sequencer. The codes from trip times of the two conversions agree within 0.008 LSB (frac_diff_lsb), so the one code is a trip near a clock edge that rounds apart in two conversions, not a disturbance of the ramp.

In adc_test test_en rises at the second start instead of in the idle counts before it. In the same CI run the 0.25 V and 0.67 V levels read 257 and 688 both on col_in and on the test bus (test_mode row, 1 LSB), and their codes from trip times agree within 0.027 LSB.

### 7.5 Testbench against the model

kloramp/logic_tb.py writes the cases of tests/logic/kloramp_model_tb.sv from the converter model (kloramp/model.py). For each conversion it gives the comparator edges, timed from the int_rst edges that the testbench sees, and the expected level of every output in every count, and the testbench checks them at each falling clock edge. The codes that the model's trip times give are computed by the model's own counter function, so the model and the logic are checked against one reference. The 82 cases cover mid-scale, sixteen levels across the range, over-range and under-range, trips in the first and last counts of both windows and past the ramp's last count, no trip, chatter, reset in five phases, back-to-back conversions and test_mode raised or dropped in every phase. All 6,412 checks pass (logic_tb, about 12 s). With the up window taken one stage early (tests/faults/logic_count_window.patch) 91 checks fail.

### 7.6 Reset test

tests/logic/kloramp_reset_tb.sv (bench logic_reset) asserts rst_n on two instances, one with every input at 0 and one with every input at 1, and counts the output bits that are unknown at every falling clock edge through four edges of reset and eight edges after its release, which covers the two edges of the reset synchroniser. A third instance converts once in test mode with a comparator that trips 100 counts into PRAMP and 600 counts into DRAMP, so its code is no longer the reset value, and is then stopped with its clock held low in the PRAMP of the next conversion and reset. Its outputs must all reach their reset values without a clock edge. Both figures are 0 (unknown_outputs and stopped_reset_wrong). The same testbench with a synchronous reset in the column logic, run outside the sign-off, leaves 6 output bits off their reset values.

## 8 Design failures met

Output vectors wider than 32 bits read back scrambled. The d_cosim shim tests each output bit with a mask built from a 32-bit int, so bits 32 and above of row3 and row5 aliased onto low bits. The .v tops of those two libraries now split out_vec into two halves of equal width. Verilator lists ports of one C type in declaration order, so the instance still sees one vector in the order of section 6.2, and the smoke test confirmed it.

Icarus rejected a cast of the incremented phase inside a conditional ("requires an explicit cast"). The next phase now comes from a case function.

Verilator stops on a module without a timescale once another module has one. Every RTL and co-simulation file carries the same timescale.

Icarus returns 1 from $isunknown on a concatenation even when every bit is known. The testbench uses the reduction XOR to detect unknown bits.

The chatter case first missed a counter without the freeze flag, because equal chatter in both ramps cancels in the difference. The chatter is now placed in the signal ramp only.

A test_mode change inside a conversion moved codes (design review, R9). test_en followed test_mode one count late, so the test_out switch could close in the middle of a ramp, and the 2 pF on test_out then pulled the 10 pF bus away from the ramp. At tt the 0.46 V column read 467 against 473. test_en is now loaded with start, as the test state is, so it changes only at count 0 while int_rst holds the ramp. The adc_mode bench and the test_mode change cases of the testbench guard it.

Icarus pads a string chosen by ?: to the width of the longer one, so case names printed with leading spaces. The names now come from a function.

## 9 Open items

One extraction of the routed layout (the flow's OpenRCX run at its typical RC) serves both timing corners, so the fast corner is not timed with minimum RC. Hold checks on comp and rst_n are dropped in the SDC, because both are asynchronous and enter through synchronisers.
