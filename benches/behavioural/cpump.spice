* ==============================================================================
* cpump.spice          behavioural charge pump
* ==============================================================================
* Bench use only: ideal 170 uA currents switched by the detector outputs.

.subckt cpump_behav up upb dn dnb en out vbn vdd vss icp=170u
bpump  vss out  i = {icp}*(u(v(up) - 0.9) - u(v(dn) - 0.9))*u(v(en) - 0.9)
.ends cpump_behav
