.subckt jiaseg_driver rf_in gbus vdd vss vdrv

* SLICES
* Every slice stays on in every seg_sel setting. With two segments the bus capacitance halves,
* so the full driver gives the two-segment chain about 4 dB more gain than switching half the
* slices off, which measured a PAE ratio of 0.24 against 0.77 at tt (doc/attempts).
xci0 rf_in gi0 cap_cmim w=30u l=30u                  ; 1.35 pF, about three times the slice gate
xrg0 vdrv gi0 vss rppd w=0.5u l=10u                 ; 5 kohm, the gate settles in about 9 ns after a drive step
xm0 dout gi0 vss vss sg13_hv_nmos w=240u l=0.45u ng=40   ; 10x the bias diode, about 1.5 mA idle
xrl0 vdd dout vss rppd w=20u l=12u                   ; 160 ohm, four give the 40 ohm pull-up that charges the bus

xci1 rf_in gi1 cap_cmim w=30u l=30u
xrg1 vdrv gi1 vss rppd w=0.5u l=10u
xm1 dout gi1 vss vss sg13_hv_nmos w=240u l=0.45u ng=40
xrl1 vdd dout vss rppd w=20u l=12u

xci2 rf_in gi2 cap_cmim w=30u l=30u
xrg2 vdrv gi2 vss rppd w=0.5u l=10u
xm2 dout gi2 vss vss sg13_hv_nmos w=240u l=0.45u ng=40
xrl2 vdd dout vss rppd w=20u l=12u

xci3 rf_in gi3 cap_cmim w=30u l=30u
xrg3 vdrv gi3 vss rppd w=0.5u l=10u
xm3 dout gi3 vss vss sg13_hv_nmos w=240u l=0.45u ng=40
xrl3 vdd dout vss rppd w=20u l=12u

* OUTPUT COUPLING
xcc dout gbus cap_cmim w=82u l=82u                   ; 10 pF to the gate bus

* WIRE ESTIMATES
xwin rf_in vss cparasitic c=60f
xwout dout vss cparasitic c=90f

.ends jiaseg_driver
