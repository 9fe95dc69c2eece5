* stand-in macro: resistors draw known currents from each supply
.subckt standin_column vdd vddp vss
* 1 uA from the array supply and 0.5 uA from the periphery supply at 1.2 V
rarray vdd vss 1.2meg
rperiphery vddp vss 2.4meg
.ends standin_column

.subckt standin_sequencer vddp vss
rsequencer vddp vss 600k
.ends standin_sequencer

.subckt standin_rows vddp vdd vss
rheader vdd vddp 1
rrows vddp vss 1.2meg
.ends standin_rows

.subckt novrix_macro vdd vss
xsequencer vddp_sequencer_supply vss standin_sequencer
xrows vddp vdd vss standin_rows
xcolumn0 vdd
+ vddp vss standin_column
xcolumn1 vdd
+ vddp vss standin_column
xcolumn2 vdd
+ vddp vss standin_column
xcolumn3 vdd
+ vddp vss standin_column
xcolumn4 vdd
+ vddp vss standin_column
xcolumn5 vdd
+ vddp vss standin_column
xcolumn6 vdd
+ vddp vss standin_column
xcolumn7 vdd
+ vddp vss standin_column
xcolumn8 vdd
+ vddp vss standin_column
xcolumn9 vdd
+ vddp vss standin_column
xcolumn10 vdd
+ vddp vss standin_column
xcolumn11 vdd
+ vddp vss standin_column
xcolumn12 vdd
+ vddp vss standin_column
xcolumn13 vdd
+ vddp vss standin_column
xcolumn14 vdd
+ vddp vss standin_column
xcolumn15 vdd
+ vddp vss standin_column
.ends novrix_macro
