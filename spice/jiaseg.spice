.subckt jiaseg rf_in rf_out vdd_pa vdd vddd vss iref_trim
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 seg0 seg1 seg2 seg3 sense_en cmp_clk cmp_out

* LEVEL SHIFTERS
xlsd0 dac0 d0 d0b vdd vddd vss jiaseg_level_shifter
xlsd1 dac1 d1 d1b vdd vddd vss jiaseg_level_shifter
xlsd2 dac2 d2 d2b vdd vddd vss jiaseg_level_shifter
xlsd3 dac3 d3 d3b vdd vddd vss jiaseg_level_shifter
xlsd4 dac4 d4 d4b vdd vddd vss jiaseg_level_shifter
xlsd5 dac5 d5 d5b vdd vddd vss jiaseg_level_shifter
xlsd6 dac6 d6 d6b vdd vddd vss jiaseg_level_shifter
xlsd7 dac7 d7 d7b vdd vddd vss jiaseg_level_shifter
xlss0 seg0 s0 s0b vdd vddd vss jiaseg_level_shifter
xlss1 seg1 s1 s1b vdd vddd vss jiaseg_level_shifter
xlss2 seg2 s2 s2b vdd vddd vss jiaseg_level_shifter
xlss3 seg3 s3 s3b vdd vddd vss jiaseg_level_shifter
xlsse sense_en se seb vdd vddd vss jiaseg_level_shifter
xlsck cmp_clk ck ckb vdd vddd vss jiaseg_level_shifter

* BIAS AND TRIM
xbias vdd vss d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b vg vdrv sense iref_trim jiaseg_bias
xcmp vdd vddd vss sense iref_trim ck se cmp_out jiaseg_comparator

* SIGNAL PATH
xdrv rf_in gbus vdd vss vdrv jiaseg_driver
xps gbus vg drain vdd_pa vdd vss s0 s1 s2 s3 s0b s1b s2b s3b sense seb jiaseg_power_stage
xlm drain rf_out vdd_pa vss jiaseg_lmatch

.ends jiaseg
