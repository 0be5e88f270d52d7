* ==============================================================================
* lpf.spice            behavioural loop filter
* ==============================================================================
* Bench use only: ideal R, C1 and C2 of the planned values.

.subckt lpf_behav vctl zero preset vmid vss r=25k c1=11p c2=0.55p
rzero  vctl zero {r}
cint   zero vss  {c1}
cpole  vctl vss  {c2}
.ends lpf_behav
