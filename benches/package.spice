* package: what an SoC puts between thetalin's die pins and its board.
* Board side: ant, the antenna's end of the rf_in inductance; vdd_board, the supply;
* board, the board's ground. Die side: rf_in, vdd, vss.
* Nominal inductances (several bumps or downbonds on each supply pin). The logic
* and test pins' inductances are left out, since no RF current flows in them.
.subckt package ant rf_in vdd_board vdd vss board lvdd=1n rvdd=0.1 lvss=0.2n rvss=0.05 lrf=0.5n cpad=150f
LVDD vdd_board nvdd {lvdd}
RVDD nvdd vdd {rvdd}
LVSS vss nvss {lvss}
RVSS nvss board {rvss}
LRF ant rf_in {lrf}
* the SoC's pad and its ESD devices, on the die's vss
CPAD rf_in vss {cpad}
.ends package
