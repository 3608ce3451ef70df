.subckt jiaseg_driver rf_in gbus vdd vss vdrv e0 e1 e2 e3 e0b e1b e2b e3b

* SLICE 0
xci0 rf_in gi0 cap_cmim w=30u l=30u                  ; 1.35 pF input coupling
xrg0 vb0 gi0 vss rppd w=0.5u l=20u                   ; 10 kohm gate bias feed
xpb0 vdrv e0 vb0 vss sg13_hv_nmos w=2u l=0.45u       ; passes the bias when enabled
xpd0 vb0 e0b vss vss sg13_hv_nmos w=2u l=0.45u       ; grounds the bias when disabled
xm0 dout gi0 vss vss sg13_hv_nmos w=96u l=0.45u ng=16   ; class-AB slice, about 0.5 mA idle
xrl0 vdd dout vss rppd w=20u l=12u                   ; 160 ohm load

* SLICE 1
xci1 rf_in gi1 cap_cmim w=30u l=30u
xrg1 vb1 gi1 vss rppd w=0.5u l=20u
xpb1 vdrv e1 vb1 vss sg13_hv_nmos w=2u l=0.45u
xpd1 vb1 e1b vss vss sg13_hv_nmos w=2u l=0.45u
xm1 dout gi1 vss vss sg13_hv_nmos w=96u l=0.45u ng=16
xrl1 vdd dout vss rppd w=20u l=12u

* SLICE 2
xci2 rf_in gi2 cap_cmim w=30u l=30u
xrg2 vb2 gi2 vss rppd w=0.5u l=20u
xpb2 vdrv e2 vb2 vss sg13_hv_nmos w=2u l=0.45u
xpd2 vb2 e2b vss vss sg13_hv_nmos w=2u l=0.45u
xm2 dout gi2 vss vss sg13_hv_nmos w=96u l=0.45u ng=16
xrl2 vdd dout vss rppd w=20u l=12u

* SLICE 3
xci3 rf_in gi3 cap_cmim w=30u l=30u
xrg3 vb3 gi3 vss rppd w=0.5u l=20u
xpb3 vdrv e3 vb3 vss sg13_hv_nmos w=2u l=0.45u
xpd3 vb3 e3b vss vss sg13_hv_nmos w=2u l=0.45u
xm3 dout gi3 vss vss sg13_hv_nmos w=96u l=0.45u ng=16
xrl3 vdd dout vss rppd w=20u l=12u

* OUTPUT COUPLING
xcc dout gbus cap_cmim w=82u l=82u                   ; 10 pF to the gate bus

* WIRE ESTIMATES
xwin rf_in vss cparasitic c=40f
xwout dout vss cparasitic c=60f

.ends jiaseg_driver
