Flow: synthesis ran without a clock period
==========================================

The stock flow gives abc its delay target by running sed over the SDC for
`set clk_period N` or `-period N`. Our SDC passes the period through a Tcl variable, so
sed returned the text `$period`, the Makefile's echo expanded it to nothing, and
clock_period.txt came out empty. Synthesis then called abc without -D and said nothing
about it. A literal period in create_clock would not have helped either, because sed
hands the number on as picoseconds while the SDC is in nanoseconds.

The flow's config.mk now sets ABC_CLOCK_PERIOD_IN_PS = 5000000, which the Makefile takes
in place of the sed result. The synthesis log reads "Setting clock period to 5000000".

Seen in the first run of flow/run.sh (results/sky130hd/stim_ctrl/base/clock_period.txt
empty, no "Setting clock period" line in the log 1_2_yosys.log).
