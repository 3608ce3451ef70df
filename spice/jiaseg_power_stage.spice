.subckt jiaseg_power_stage gbus vg drain vdd_pa vdd vss s0 s1 s2 s3 s0b s1b s2b s3b sense sense_enb

* BIAS FEED
xrb vg gbus vss rppd w=2u l=1.8u           ; Rb 250 ohm, with 1/gm of the replica the bus settles in about 7 ns

* CASCODE GATE
xrcas vdd_pa vcas vss rppd w=1u l=7u       ; 2 kohm feed, no DC current
* The kit's Magic generator draws a cap_cmim of at most 30 um a side, so the 60 um square of the
* first cut is drawn as four 30 um squares in parallel: the same area, 5.4 pF with their edges.
xccas0 vcas vss cap_cmim w=30u l=30u       ; 5.4 pF in all, holds the cascode gate at RF ground
xccas1 vcas vss cap_cmim w=30u l=30u
xccas2 vcas vss cap_cmim w=30u l=30u
xccas3 vcas vss cap_cmim w=30u l=30u

* SEGMENT 0
* Series switch width, by hand at the worst corners. Largest: the isolation inequality
* Z_MOS_s > Z_eq (max V_G / V_T - 1) at ff_hot, with Z_eq about 70 ohm for the shunt switch and
* ground, a bus peak of 1.45 V and V_T of 0.45 V, asks for more than 156 ohm off, so under 0.42 pF
* of off capacitance, or about 600 um. Smallest: about 120 um for some 40 ohm on at ss_cold,
* against the 105 ohm of the segment's gate at 2.45 GHz. The width sits at the small end because
* every micron adds junction capacitance to the gate bus.
* Each well resistor is five straight bars of 40.4 um in series, 103 kohm at tt, the 100 kohm
* meant: the kit's Magic generator bends an rppd with an end that fails the kit's rules, and the
* bars come within 0.1% of the l=40u b=4 snake drawn before.
xss0 g0 sg0 gbus pw0 sg13_hv_nmos w=120u l=0.45u ng=20    ; series switch, source on bus side
xiso0 pw0 nw0 vss isolbox w=40u l=20u                      ; isolated p-well of the series switch
xrpw0_1 pw0 pw0_1 vss rppd w=0.5u l=40.4u                  ; 100 kohm to the source, p-well follows the RF
xrpw0_2 pw0_1 pw0_2 vss rppd w=0.5u l=40.4u
xrpw0_3 pw0_2 pw0_3 vss rppd w=0.5u l=40.4u
xrpw0_4 pw0_3 pw0_4 vss rppd w=0.5u l=40.4u
xrpw0_5 pw0_4 gbus vss rppd w=0.5u l=40.4u
xrnw0_1 vdd nw0_1 vss rppd w=0.5u l=40.4u                  ; 100 kohm, isolation well follows the p-well
xrnw0_2 nw0_1 nw0_2 vss rppd w=0.5u l=40.4u
xrnw0_3 nw0_2 nw0_3 vss rppd w=0.5u l=40.4u
xrnw0_4 nw0_3 nw0_4 vss rppd w=0.5u l=40.4u
xrnw0_5 nw0_4 nw0 vss rppd w=0.5u l=40.4u
xrsg0 s0 sg0 vss rppd w=0.5u l=40u                         ; 20 kohm, switch gate follows the RF
xsh0 g0 shg0 vss vss sg13_hv_nmos w=20u l=0.45u ng=4       ; shunt switch holds an off gate low
xrsh0 s0b shg0 vss rppd w=0.5u l=40u                       ; 20 kohm shunt gate feed
xcs0 d0 g0 vss vss sg13_hv_nmos w=300u l=0.45u ng=40       ; common source, knee at 66 mA peak over four at ss_hot (p1db attempt 9)
* The cascode is 1.2 times as wide as the common-source device, so that at the current peak its
* gate-source voltage leaves d0 further out of the common-source device's triode region. Wider
* cascodes add drain capacitance and lost P1dB in the chain. In an isolated p-well on d0 it
* compressed 0.3 dB less, but its drain junction then lies between drain and d0, and mu fell to
* 0.955 (p1db attempt 9).
xcg0 drain vcas d0 vss sg13_hv_nmos w=360u l=0.45u ng=40     ; 9 um fingers, the common-source pitch

* SEGMENT 1
xss1 g1 sg1 gbus pw1 sg13_hv_nmos w=120u l=0.45u ng=20
xiso1 pw1 nw1 vss isolbox w=40u l=20u
xrpw1_1 pw1 pw1_1 vss rppd w=0.5u l=40.4u
xrpw1_2 pw1_1 pw1_2 vss rppd w=0.5u l=40.4u
xrpw1_3 pw1_2 pw1_3 vss rppd w=0.5u l=40.4u
xrpw1_4 pw1_3 pw1_4 vss rppd w=0.5u l=40.4u
xrpw1_5 pw1_4 gbus vss rppd w=0.5u l=40.4u
xrnw1_1 vdd nw1_1 vss rppd w=0.5u l=40.4u
xrnw1_2 nw1_1 nw1_2 vss rppd w=0.5u l=40.4u
xrnw1_3 nw1_2 nw1_3 vss rppd w=0.5u l=40.4u
xrnw1_4 nw1_3 nw1_4 vss rppd w=0.5u l=40.4u
xrnw1_5 nw1_4 nw1 vss rppd w=0.5u l=40.4u
xrsg1 s1 sg1 vss rppd w=0.5u l=40u
xsh1 g1 shg1 vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xrsh1 s1b shg1 vss rppd w=0.5u l=40u
xcs1 d1 g1 vss vss sg13_hv_nmos w=300u l=0.45u ng=40
xcg1 drain vcas d1 vss sg13_hv_nmos w=360u l=0.45u ng=40

* SENSE REPLICA
* It sits between segments 1 and 2 and takes its gate from the bus ahead of the switches.
* Ten one-finger instances, not one of ten fingers: the kit draws one channel-length error per
* instance, which at L = 0.45 um alone gave a 3.9% ratio sigma at ff_cold (doc/trim_budget.md).
xcsr0 dr gbus vss vss sg13_hv_nmos w=7.5u l=0.45u       ; 1/160 of the four-segment width each
xcsr1 dr gbus vss vss sg13_hv_nmos w=7.5u l=0.45u
xcsr2 dr gbus vss vss sg13_hv_nmos w=7.5u l=0.45u
xcsr3 dr gbus vss vss sg13_hv_nmos w=7.5u l=0.45u
xcsr4 dr gbus vss vss sg13_hv_nmos w=7.5u l=0.45u
xcsr5 dr gbus vss vss sg13_hv_nmos w=7.5u l=0.45u
xcsr6 dr gbus vss vss sg13_hv_nmos w=7.5u l=0.45u
xcsr7 dr gbus vss vss sg13_hv_nmos w=7.5u l=0.45u
xcsr8 dr gbus vss vss sg13_hv_nmos w=7.5u l=0.45u
xcsr9 dr gbus vss vss sg13_hv_nmos w=7.5u l=0.45u
xcgr sense vcs dr vss sg13_hv_nmos w=90u l=0.45u ng=10      ; cascode copy at 1/16
xpcs vcs sense_enb vcas vdd_pa sg13_hv_pmos w=4u l=0.45u   ; passes the segments' cascode gate in trim mode
xncs vcs sense_enb vss vss sg13_hv_nmos w=2u l=0.45u      ; pulls the sense cascode off in mission mode

* SEGMENT 2
xss2 g2 sg2 gbus pw2 sg13_hv_nmos w=120u l=0.45u ng=20
xiso2 pw2 nw2 vss isolbox w=40u l=20u
xrpw2_1 pw2 pw2_1 vss rppd w=0.5u l=40.4u
xrpw2_2 pw2_1 pw2_2 vss rppd w=0.5u l=40.4u
xrpw2_3 pw2_2 pw2_3 vss rppd w=0.5u l=40.4u
xrpw2_4 pw2_3 pw2_4 vss rppd w=0.5u l=40.4u
xrpw2_5 pw2_4 gbus vss rppd w=0.5u l=40.4u
xrnw2_1 vdd nw2_1 vss rppd w=0.5u l=40.4u
xrnw2_2 nw2_1 nw2_2 vss rppd w=0.5u l=40.4u
xrnw2_3 nw2_2 nw2_3 vss rppd w=0.5u l=40.4u
xrnw2_4 nw2_3 nw2_4 vss rppd w=0.5u l=40.4u
xrnw2_5 nw2_4 nw2 vss rppd w=0.5u l=40.4u
xrsg2 s2 sg2 vss rppd w=0.5u l=40u
xsh2 g2 shg2 vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xrsh2 s2b shg2 vss rppd w=0.5u l=40u
xcs2 d2 g2 vss vss sg13_hv_nmos w=300u l=0.45u ng=40
xcg2 drain vcas d2 vss sg13_hv_nmos w=360u l=0.45u ng=40

* SEGMENT 3
xss3 g3 sg3 gbus pw3 sg13_hv_nmos w=120u l=0.45u ng=20
xiso3 pw3 nw3 vss isolbox w=40u l=20u
xrpw3_1 pw3 pw3_1 vss rppd w=0.5u l=40.4u
xrpw3_2 pw3_1 pw3_2 vss rppd w=0.5u l=40.4u
xrpw3_3 pw3_2 pw3_3 vss rppd w=0.5u l=40.4u
xrpw3_4 pw3_3 pw3_4 vss rppd w=0.5u l=40.4u
xrpw3_5 pw3_4 gbus vss rppd w=0.5u l=40.4u
xrnw3_1 vdd nw3_1 vss rppd w=0.5u l=40.4u
xrnw3_2 nw3_1 nw3_2 vss rppd w=0.5u l=40.4u
xrnw3_3 nw3_2 nw3_3 vss rppd w=0.5u l=40.4u
xrnw3_4 nw3_3 nw3_4 vss rppd w=0.5u l=40.4u
xrnw3_5 nw3_4 nw3 vss rppd w=0.5u l=40.4u
xrsg3 s3 sg3 vss rppd w=0.5u l=40u
xsh3 g3 shg3 vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xrsh3 s3b shg3 vss rppd w=0.5u l=40u
xcs3 d3 g3 vss vss sg13_hv_nmos w=300u l=0.45u ng=40
xcg3 drain vcas d3 vss sg13_hv_nmos w=360u l=0.45u ng=40


.ends jiaseg_power_stage
