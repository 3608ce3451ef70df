.subckt jiaseg_level_shifter in out outb vdd vddd vss

* INPUT INVERTER
xpin inb in vddd vddd sg13_hv_pmos w=8u l=0.45u ng=2     ; wide, gate drive is only vddd
xnin inb in vss vss sg13_hv_nmos w=1u l=0.45u              ; one pull-down gate

* CROSS-COUPLED STAGE
* The pull-downs are 16:1 over the keepers in W/L, not 8:1, so the stage still
* flips at vddd 0.95 V against vdd 2.7 V in the slow cold corner.
xnpull shiftedb in vss vss sg13_hv_nmos w=6u l=0.45u ng=2  ; beats the keeper
xnpullb shifted inb vss vss sg13_hv_nmos w=6u l=0.45u ng=2 ; beats the keeper
xpkeep shiftedb shifted vdd vdd sg13_hv_pmos w=1u l=1.2u   ; long and narrow
xpkeepb shifted shiftedb vdd vdd sg13_hv_pmos w=1u l=1.2u  ; long and narrow

* OUTPUT INVERTERS
* One inverter on each latch node keeps the latch load light; the outputs only drive static
* switch gates and the comparator clock gate.
xpout out shiftedb vdd vdd sg13_hv_pmos w=4u l=0.45u     ; 100 fF and switch gates
xnout out shiftedb vss vss sg13_hv_nmos w=2u l=0.45u     ; 100 fF and switch gates
xpoutb outb shifted vdd vdd sg13_hv_pmos w=4u l=0.45u    ; 100 fF and switch gates
xnoutb outb shifted vss vss sg13_hv_nmos w=2u l=0.45u    ; 100 fF and switch gates

.ends jiaseg_level_shifter
