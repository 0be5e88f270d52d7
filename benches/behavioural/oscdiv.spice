* ==============================================================================
* oscdiv.spice         behavioural oscillator and divide-by-32
* ==============================================================================
* Bench use only. The phase is kept in feedback cycles on a 1 F capacitor, so
* the node voltage is the count of divided cycles.

.subckt oscdiv_behav vctl fb vdd vss f0=4e9 kvco=110e6 v0=0.85 n=32 cvctl=0.4p phase0=0.5
bphase  vss phase  i = {f0/n} + {kvco/n}*(v(vctl) - {v0})
cphase  phase vss  1
rphase  phase vss  1e15
.ic v(phase)={phase0}

* feedback edge at each whole cycle, about 60 ps wide
bfb     fbi vss  v = v(vdd)*0.5*(1 + tanh(20*sin(6.283185307*v(phase))))
rfb     fbi fb   100
cfb     fb  vss  20f

* control input load of the varactors
cload   vctl vss {cvctl}
.ends oscdiv_behav
