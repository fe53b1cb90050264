* ostmix: 60 GHz subharmonic up-conversion mixer, top level
.subckt ostmix vcc gnd if_p if_n lo rf_p rf_n iref en

* bias
xlad vcc gnd ilad fol ilo_p ilo_n qlo_p qlo_n bif lad_gnd ostmix_ladder

* IF input
xifin if_p if_n ifb_p ifb_n bif gnd ostmix_ifin

* LO path: hybrid, then one buffer for each quad
* The I base coil resonates the I quad's 0.19 pF a side at fLO, the core's base wiring and the
* coupling plates included. The Q coil resonates the Q quad's 0.15 pF a side near 33.5 GHz,
* above the band, because the hybrid's Q output rises with frequency while its I output falls.
* Centred at fLO, the Q tank draws more at the top of the band than the Q follower's sink can
* give, which takes the 64 GHz gain below 0 dB at the slow corner when hot.
* Each sink sets how far its buffer's drive can grow. The I buffer's 4 mA already runs short
* near LO 0 dBm into the heavy I quad. The Q buffer's 1.4 mA holds the Q quad's Vcb to
* -0.355 V at LO +3 dBm and slow_cold (conversion bench, extracted core).
xhyb lo ib_p ib_n qb_p qb_n fol gnd ostmix_hybrid
xbufi vcc gnd ib_p ib_n ilo_p ilo_n nbias ostmix_lobuf ltank=300p wsink=800u
xbufq vcc gnd qb_p qb_n qlo_p qlo_n nbias ostmix_lobuf ltank=300p wsink=280u

* stacked-LO core and tuned load
xcore out_p out_n ilo_p ilo_n qlo_p qlo_n ifb_p ifb_n iref nbias ilad vcc gnd ostmix_core
xload vcc gnd out_p out_n rf_p rf_n ostmix_load

* power-down switches
* The kit draws each instance's mismatch in netlist order, so this cell stays the last instance
* and every draw above it keeps its value.
xen vcc gnd en nbias lad_gnd bif ostmix_enable
.ends ostmix
