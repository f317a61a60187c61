# pll_ctrl register map

## 1 Design

pll_ctrl is the calibration and control logic of the PLL. It runs on the 50 MHz reference clock, except for one Gray-coded counter of mon8 rising edges that runs on mon8 itself. Every count the logic makes is the difference of that counter, synchronised onto the reference clock, between the two edges of a window of whole reference cycles. At lock a 16-cycle window reads 2N, a 32-cycle window 4N, a 128-cycle window 16N and a 256-cycle window 32N.

The register block has a 4-bit address and 16-bit data on the reference clock. A write takes effect on the reference edge that samples bus_we high. bus_rdata is registered, so it shows the register at bus_addr one cycle after the address is set. rst_n clears the logic asynchronously and is released through two flip-flops, so writes in the first two reference cycles after rst_n rises are lost.

## 2 Sequence

After enable is written, the sequencer steps through the states in the following table. Times are in reference cycles of 20 ns.

| State | Code | Pins | Action | Cycles |
|---|---|---|---|---|
| idle | 0 | pd, hold and div_rst high, sel = vmid | waits for enable | |
| power_up | 1 | pd low, hold, pre and div_rst high, sel = vmid, band 4 | 64 cycles, then 16-cycle counts until two successive counts are non-zero and agree within 1 | about 100 |
| band_search | 2 | as power_up, sel = vmid | three binary steps of 8 cycles settling and 16 cycles counting against 2N, then the band of the bracketing pair whose count is nearer 2N | 72 to 96 |
| accept | 3 | sel = vacc_lo, then vacc_hi | 8 + 16 cycles at each tap, and 2N must lie between the two counts | 48 |
| trim | 4 | sel = vtrim_lo, then vtrim_hi | 8 + 128 cycles at each tap | 272 |
| trim_code | 5 | sel = vmid | one threshold a cycle, code applied on the last | 7 |
| acquire | 6 | pd, hold, pre and div_rst low, sel = vctrl, trim at the start code for the first pairs | 96 cycles, then 32-cycle windows until three in a row are within 1 of 4N | about 200 |
| locked | 7 | as acquire, lock high | 32-cycle windows against 4N | |
| track | 8 | as acquire, lock low | lock lost, loop still closed | |
| cal_fail | 9 | as band_search | no band passed acceptance | |

The binary search keeps the highest band whose count at vmid is at most 2N and the lowest band whose count exceeds it, and the nearer of the two in counts is taken. When no band reaches 2N, band 7 is taken. When every band exceeds it, band 0 is counted as a fourth step and compared with band 1. If acceptance fails, the neighbour band is tried once, one band down when the count at vacc_lo is above 2N and one band up otherwise. The neighbour index saturates at bands 0 and 7. If the neighbour also fails, the whole band search is repeated once, and a second failure enters cal_fail, where lock is never asserted.

The trim code is the code from 0 to 7 for which 1.25^code x dcount is nearest G x N in log ratio, where dcount is the count at vtrim_hi less the count at vtrim_lo. It is found by comparing dcount x 1.25^(k + 0.5) with G x N for k = 0 to 6, and the code is the number of thresholds that stay below G x N. The thresholds are held in unsigned Q3.10 (1145, 1431, 1789, 2236, 2795, 3494 and 4367), each within 0.05% of its exact value. A dcount of zero or less gives code 7.

The precharge (pre high) runs from power-up until acquisition. hold and div_rst are registered from the state, so they rise and fall together on the same rising reference edge, one edge after the sequencer enters acquire, and M and A change only while div_rst is already high. While div_rst is high the dividers are held in their start state. rst is sampled on the first rising edge of the ring's clock after div_rst falls, and the first div edge follows the N-th rising edge counted from that one, up to one ring period ahead of the next reference edge plus the chain's delay, so the PFD's first pair is that reference edge and the first divider edge and the loop closes without a cycle slip at any reference duty cycle (logic notes, section 5).

The pump runs at the start code of START for the first start_cycles pairs after hold falls, and the trim code found by the calibration takes over on the reference edge after the last of them. With start_cycles at 0 the calibrated code is applied on entry to acquire. The start code is applied at every entry to acquire, after a manual trim as well, and is dropped on the reference edge after the sequencer leaves acquire. The start code is off at reset (start_cycles = 0), because the loop model keeps the excursion of vctrl past its path to the lock point well inside 30 mV with the calibrated code alone (logic notes, section 6). Where a closure starts far from the lock point, code 0 held for 96 pairs lowers the excursion and the lock time, while a start code held for only 16 or 32 pairs raises the excursion, because the code then changes while the phase error is still large. 96 pairs end with the settling time of acquire, so every lock window is then counted at the calibrated code.

## 3 Registers

The registers are listed in the following table. Addresses 8 to 15 read as zero and ignore writes.

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0x0 | CONTROL | enable, restart, manual band and trim, N | 0x0E00 | read/write |
| 0x1 | STATUS | lock, sticky flags, band, trim, state | 0x0380 | read, write 1 to clear |
| 0x2 | MONITOR | monitor count and valid bit | 0x0000 | read |
| 0x3 | TOLERANCE | monitor tolerance in counts | 0x0004 | read/write |
| 0x4 | GAIN | trim constant G | 0x07B2 | read/write |
| 0x5 | MANUAL | manual band and trim code | 0x0034 | read/write |
| 0x6 | TRIM_DIFFERENCE | dcount of the last trim | 0x0000 | read |
| 0x7 | START | start code and the number of pairs it is held | 0x0000 | read/write |

The fields are given in the following table.

| Register | Bits | Field | Meaning |
|---|---|---|---|
| CONTROL | 0 | enable | 1 starts the sequence at power_up, 0 returns to idle |
| CONTROL | 1 | restart | writing 1 restarts at power_up and clears no_clock and cal_fail, reads 0 |
| CONTROL | 2 | manual_band | 1 takes the band from MANUAL and skips band search and acceptance |
| CONTROL | 3 | manual_trim | 1 takes the trim code from MANUAL and skips the trim |
| CONTROL | 12:8 | n | divide ratio N, written values below 12 read as 12 and above 16 as 16 |
| STATUS | 0 | lock | lock pin |
| STATUS | 1 | lock_lost | set by every loss of lock, sticky |
| STATUS | 2 | no_clock | set after 1024 cycles of power_up without a steady count |
| STATUS | 3 | cal_fail | no band passed acceptance after the repeated search |
| STATUS | 4 | monitor_fault | set by every monitor fault, sticky |
| STATUS | 7:5 | band | band pins |
| STATUS | 10:8 | trim | trim pins |
| STATUS | 15:12 | state | sequencer state (section 2) |
| MONITOR | 11:0 | count | mon8 edges in the last 256-cycle window |
| MONITOR | 15 | valid | the window lay wholly in lock |
| TOLERANCE | 7:0 | tolerance | largest accepted distance of count from 32N |
| GAIN | 15:0 | g | G in counts of the 128-cycle window, unsigned Q8.8 |
| MANUAL | 2:0 | band | band used with manual_band |
| MANUAL | 6:4 | trim | trim code used with manual_trim |
| TRIM_DIFFERENCE | 11:0 | dcount | count at vtrim_hi less count at vtrim_lo, 0 when negative |
| START | 2:0 | start_code | pump code for the first pairs of acquire |
| START | 15:8 | start_cycles | pairs after hold falls that run at start_code, 0 for none |

Writing 1 to lock_lost or monitor_fault clears it. An event in the same cycle as the write leaves the bit set. The manual values are read when the band search or the trim starts, and START when acquire is entered, so a change takes effect at the next calibration or closure of the loop. STATUS shows the trim pins, so it reads the start code during the first pairs of acquire. G has a resolution of 1/256 count, which is 0.05% of the reset value 1970 (7.70 counts). The reset value is the recentred trim constant (g_recentred) that the loop model printed for the tt characterisation of the schematic cells with estimated wire loads (benches/model.py at tt), and it centres the trimmed crossover on 1.94 MHz. The current tt characterisation (tests/cases/char_tt.txt) gives 1975, within 0.25%. It picks code 3 at N = 14 with dcount = 57 counts, which is a Kvco of 1.5 GHz/V over a 120 mV trim span.

## 4 Lock and recalibration

Lock is asserted after three successive 32-cycle windows whose count is within 1 of 4N. A window 3 or more counts from 4N clears lock and sets lock_lost, and the sequencer moves to track with the loop still closed. In track, three good windows in a row assert lock again, and the fourth bad window in a row recalibrates from band_search. Acquire and track each recalibrate after 32 windows without lock, so a count that stays 2 away from 4N cannot hold the sequencer.

Any change of N during calibration, acquisition or lock clears lock, raises hold, pre and div_rst, and restarts from band_search at the new N. A change during power_up is taken into the counts that follow. A monitor fault in locked or track clears lock and recalibrates from band_search. A recalibration does not repeat power_up, and it allows one repeated band search again before cal_fail.

The power-up counts keep running after no_clock is set, because the ring can stay silent until vaux is up. no_clock is cleared again when two steady counts are found, and the sequence then continues.

## 5 Monitor

The monitor counts mon8 edges over back-to-back windows of 256 reference cycles and compares the count with 32N. A new window is started when lock rises and whenever band, trim, N or sel changes. At the end of a window, MONITOR takes the count, and valid is set when lock was high over the whole window. valid is cleared as soon as lock falls or a window is restarted, so a count taken before lock or before a change never reads as valid. A valid count more than TOLERANCE away from 32N is a monitor fault.

A controller reads MONITOR and uses the count only when valid is set. The first valid count after lock is ready 256 cycles (5.12 us) after lock rises. In lock the count reads within 2 of 32N, so the default tolerance of 4 counts passes a locked output and flags one 2% off target (7.7 counts at N = 12).

## 6 Clock crossing

The mon8 counter is the only logic clocked by mon8. Its reset is released through two flip-flops on mon8, so with mon8 silent the counter stays at zero. The counter keeps a binary count and a registered Gray copy, and only the Gray copy crosses to the reference clock, through two flip-flops. One Gray bit changes per mon8 edge, and mon8 edges are at least 8 ns apart at the highest VCO frequency, so every sample is either the old or the new count. The Gray bits must reach the first synchroniser stage with a skew well below one mon8 period, which the flow must constrain with a maximum delay on these paths. The 12-bit counter wraps after 4096 edges, which is far longer than the longest window (256 cycles, at most about 800 edges), so the modular difference is exact.
