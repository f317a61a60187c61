* ---------------------------------------------------------------------------
* power_split_top.sp    small pll_top and its cells for power_split.py
* ---------------------------------------------------------------------------
.subckt one_cell vdd vaux vss a y
.ends one_cell

.subckt two_cell vdd vss a y
.ends two_cell

.subckt pass_cell a y
.ends pass_cell

.subckt pll_top vdd vaux vss in out
xone    vdd vaux vss in mid one_cell     $ both rails
xtwo    vdd vss mid out
+       two_cell
xpass   mid out pass_cell                $ no supply pin
cw_mid  mid vss 10f
.ends pll_top
