.subckt jiaseg_bias vdd vss d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b vg vdrv sense ref

* REFERENCE
xpmirror nbias pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=16 ; 16 unit fingers
xpdiode pbias pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=16 ; 16 unit fingers
xndiode nbias nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 ; about 0.2 V overdrive
xnwide pbias nbias degeneration vss sg13_hv_nmos w=16u l=2u ng=4 ; 4x ndiode
xrbias degeneration vss vss rppd w=1u l=59u ; sets I0 to 8.6 uA

* START-UP
xpstart start vss vdd vdd sg13_hv_pmos w=0.5u l=40u ; weak pull-up, under 1 uA
xnsense start nbias vss vss sg13_hv_nmos w=2u l=0.45u ; overpowers pull-up
xnkick pbias start vss vss sg13_hv_nmos w=1u l=0.45u ; pulls pbias off vdd

* CURRENT DAC
* Unit finger w=0.5u l=4u carries I_unit/512. Each bit switches its mirror gate
* between pbias and vdd instead of breaking the drain, so no switch sits in the
* output path and the mirrors keep their headroom at 2.3 V.
xpfixed vg pbias vdd vdd sg13_hv_pmos w=128u l=4u ng=256 ; 256 fingers, half I_unit

* bit 0
xpbit0 vg gate0 vdd vdd sg13_hv_pmos w=1.5u l=4u ng=3 ; 3 unit fingers
xnpass0 gate0 d0 pbias vss sg13_hv_nmos w=1u l=0.45u ; gate line only
xppass0 gate0 d0b pbias vdd sg13_hv_pmos w=1u l=0.45u ; gate line only
xpoff0 gate0 d0 vdd vdd sg13_hv_pmos w=1u l=0.45u ; gate line only

* bit 1
xpbit1 vg gate1 vdd vdd sg13_hv_pmos w=3u l=4u ng=6 ; 6 unit fingers
xnpass1 gate1 d1 pbias vss sg13_hv_nmos w=1u l=0.45u ; gate line only
xppass1 gate1 d1b pbias vdd sg13_hv_pmos w=1u l=0.45u ; gate line only
xpoff1 gate1 d1 vdd vdd sg13_hv_pmos w=1u l=0.45u ; gate line only

* bit 2
xpbit2 vg gate2 vdd vdd sg13_hv_pmos w=6u l=4u ng=12 ; 12 unit fingers
xnpass2 gate2 d2 pbias vss sg13_hv_nmos w=1u l=0.45u ; gate line only
xppass2 gate2 d2b pbias vdd sg13_hv_pmos w=1u l=0.45u ; gate line only
xpoff2 gate2 d2 vdd vdd sg13_hv_pmos w=1u l=0.45u ; gate line only

* bit 3
xpbit3 vg gate3 vdd vdd sg13_hv_pmos w=12u l=4u ng=24 ; 24 unit fingers
xnpass3 gate3 d3 pbias vss sg13_hv_nmos w=1u l=0.45u ; gate line only
xppass3 gate3 d3b pbias vdd sg13_hv_pmos w=1u l=0.45u ; gate line only
xpoff3 gate3 d3 vdd vdd sg13_hv_pmos w=1u l=0.45u ; gate line only

* bit 4
xpbit4 vg gate4 vdd vdd sg13_hv_pmos w=24u l=4u ng=48 ; 48 unit fingers
xnpass4 gate4 d4 pbias vss sg13_hv_nmos w=1u l=0.45u ; gate line only
xppass4 gate4 d4b pbias vdd sg13_hv_pmos w=1u l=0.45u ; gate line only
xpoff4 gate4 d4 vdd vdd sg13_hv_pmos w=1u l=0.45u ; gate line only

* bit 5
xpbit5 vg gate5 vdd vdd sg13_hv_pmos w=48u l=4u ng=96 ; 96 unit fingers
xnpass5 gate5 d5 pbias vss sg13_hv_nmos w=1u l=0.45u ; gate line only
xppass5 gate5 d5b pbias vdd sg13_hv_pmos w=1u l=0.45u ; gate line only
xpoff5 gate5 d5 vdd vdd sg13_hv_pmos w=1u l=0.45u ; gate line only

* bit 6
xpbit6 vg gate6 vdd vdd sg13_hv_pmos w=96u l=4u ng=192 ; 192 unit fingers
xnpass6 gate6 d6 pbias vss sg13_hv_nmos w=1u l=0.45u ; gate line only
xppass6 gate6 d6b pbias vdd sg13_hv_pmos w=1u l=0.45u ; gate line only
xpoff6 gate6 d6 vdd vdd sg13_hv_pmos w=1u l=0.45u ; gate line only

* bit 7
xpbit7 vg gate7 vdd vdd sg13_hv_pmos w=192u l=4u ng=384 ; 384 unit fingers
xnpass7 gate7 d7 pbias vss sg13_hv_nmos w=1u l=0.45u ; gate line only
xppass7 gate7 d7b pbias vdd sg13_hv_pmos w=1u l=0.45u ; gate line only
xpoff7 gate7 d7 vdd vdd sg13_hv_pmos w=1u l=0.45u ; gate line only

* REPLICA
xnreplica vg vg vss vss sg13_hv_nmos w=24u l=0.45u ng=4 ; 1/40 of power stage
xcvg vg vss cap_cmim w=44.7u l=44.7u ; 3 pF

* DRIVER BIAS
xpdrive vdrv pbias vdd vdd sg13_hv_pmos w=91u l=4u ng=182 ; 182 unit fingers, 0.1 mA
xndrive vdrv vdrv vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ; 1/16 of a driver slice
xcvdrv vdrv vss cap_cmim w=36.5u l=36.5u ; 2 pF

* SENSE RESISTORS
xrsense vdd sense vss rsil w=2u l=50.4u b=3 ; 727 ohm
xrref vdd ref vss rsil w=2u l=50.4u b=3 ; matches xrsense

* WIRE ESTIMATES
cwire_vg vg vss 10f ; wire estimate
cwire_vdrv vdrv vss 10f ; wire estimate
cwire_sense sense vss 5f ; wire estimate
cwire_ref ref vss 5f ; wire estimate

.ends
