* ostmix: 60 GHz subharmonic up-conversion mixer, top level
.subckt ostmix vcc gnd if_p if_n lo rf_p rf_n iref

* bias
xlad vcc gnd ilad fol ilo_p ilo_n qlo_p qlo_n bif ostmix_ladder

* IF input
xifin if_p if_n ifb_p ifb_n bif gnd ostmix_ifin

* LO path: hybrid, then one buffer for each quad
* The base coils resonate 0.152 pF (I quad) and 0.122 pF (Q quad) a side at fLO, coupling
* plates included. Each sink sets where its buffer limits. The I buffer's 4 mA already runs
* out near LO 0 dBm into the heavy I quad, which holds the Q quad's peak Vce at +5 dBm. The
* Q buffer's 1.2 mA limits its drive above about 0 dBm, so that the Q follower's Vce at
* +5 dBm and the Q quad's Vcb at +3 dBm stay in their limits.
xhyb lo ib_p ib_n qb_p qb_n fol gnd ostmix_hybrid
xbufi vcc gnd ib_p ib_n ilo_p ilo_n nbias ostmix_lobuf ltank=384p wsink=800u
xbufq vcc gnd qb_p qb_n qlo_p qlo_n nbias ostmix_lobuf ltank=475p wsink=240u

* stacked-LO core and tuned load
xcore out_p out_n ilo_p ilo_n qlo_p qlo_n ifb_p ifb_n iref nbias ilad vcc gnd ostmix_core
xload vcc gnd out_p out_n rf_p rf_n ostmix_load
.ends ostmix
