* thawstack-pa power sweep at 2.4 GHz
* The post script bench/psweep_post.py reads the three files this deck writes and prints the figures.
.include spice/thawstack_pa.spice

* defaults for running by hand; signoff's own .param lines come after the deck and win
* lp is the mode: 0 full power, 1 low power (thawstack-pa architecture, Modes)
.param vdd=1.8 lscale=1 lp=0

* Hold each step 7 x the slowest bias time constant of the mode it runs in (thawstack-pa design
* review, R9, R34): full power RB x CB (12 ns; tau(VG2) at most 12 ns), low power tau(VG2) (at most
* 16 ns: MFOL runs on 0.7 x its current). The vg2_tau bench holds both figures to these ceilings.
* stress.py reads these two numbers too.
.param tau_full=12n
.param tau_low=16n
.param tau_bias={tau_full + lp*(tau_low - tau_full)}

.param f0=2.4e9
.param tramp={2.5/f0}
.param thold={7*tau_bias}
.param tstep={tramp+thold}
* tmax = T/100 (the limit is T/50): gear at T/50 damps the matches' resonance and read the gain
* 0.1 dB below S21 on the first cut at tt; T/100 brought it within 0.02 dB, T/200 within 0.003 dB
.param tmax_tr={1/(100*f0)}

* ---- step schedule: available source power in dBm --------------------------------------------
* Step coarsely from -35 dBm, >= 20 dB below the input P1dB (-2.4 to +0.5 dBm over the corners,
* run X), then in 1 dB steps from -6 to +5 dBm: within 3 dB of compression for an input P1dB
* from -3 to +2 dBm, and 3 dB past it. The post script fails if P1dB falls outside what this
* schedule resolves.
* Low power shifts the whole schedule up by pshift_low: its gain expands under drive (class AB at a
* few mA), so that it compresses near +7 dBm in (from -26 dBm, 1 dB steps from +3 to +14 dBm).
* stress.py reads pshift_low too.
.param pshift_low=9
.param pshift={lp*pshift_low}
.param p01={-35+pshift} p02={-28+pshift} p03={-22+pshift} p04={-17+pshift} p05={-13+pshift}
.param p06={-10+pshift} p07={-8+pshift} p08={-6+pshift} p09={-5+pshift} p10={-4+pshift}
.param p11={-3+pshift} p12={-2+pshift} p13={-1+pshift} p14={0+pshift} p15={1+pshift}
.param p16={2+pshift} p17={3+pshift} p18={4+pshift} p19={5+pshift}
.param nsteps=19
.param tstop={nsteps*tstep}
* the run goes one period past the last step's end, so that rounding of the stop time never cuts
* the last step's window
.param tsim={tstop+1/f0}
* EMF amplitude for an available power of p dBm into 50 ohm: Vs = sqrt(8 x 50 ohm x 1 mW x 10^(p/10))
.func vs(p) {sqrt(8*50*1e-3*pow(10, p/10))}

* the stair envelope: step k ramps over [(k-1) tstep, (k-1) tstep + tramp] and holds until k tstep
venv env 0 pwl(0 0
+ {0*tstep+tramp} {vs(p01)} {1*tstep} {vs(p01)}
+ {1*tstep+tramp} {vs(p02)} {2*tstep} {vs(p02)}
+ {2*tstep+tramp} {vs(p03)} {3*tstep} {vs(p03)}
+ {3*tstep+tramp} {vs(p04)} {4*tstep} {vs(p04)}
+ {4*tstep+tramp} {vs(p05)} {5*tstep} {vs(p05)}
+ {5*tstep+tramp} {vs(p06)} {6*tstep} {vs(p06)}
+ {6*tstep+tramp} {vs(p07)} {7*tstep} {vs(p07)}
+ {7*tstep+tramp} {vs(p08)} {8*tstep} {vs(p08)}
+ {8*tstep+tramp} {vs(p09)} {9*tstep} {vs(p09)}
+ {9*tstep+tramp} {vs(p10)} {10*tstep} {vs(p10)}
+ {10*tstep+tramp} {vs(p11)} {11*tstep} {vs(p11)}
+ {11*tstep+tramp} {vs(p12)} {12*tstep} {vs(p12)}
+ {12*tstep+tramp} {vs(p13)} {13*tstep} {vs(p13)}
+ {13*tstep+tramp} {vs(p14)} {14*tstep} {vs(p14)}
+ {14*tstep+tramp} {vs(p15)} {15*tstep} {vs(p15)}
+ {15*tstep+tramp} {vs(p16)} {16*tstep} {vs(p16)}
+ {16*tstep+tramp} {vs(p17)} {17*tstep} {vs(p17)}
+ {17*tstep+tramp} {vs(p18)} {18*tstep} {vs(p18)}
+ {18*tstep+tramp} {vs(p19)} {19*tstep} {vs(p19)})
bemf emf 0 v = v(env)*sin({2*3.14159265358979*f0}*time)

* port 1: the 50 ohm source (its 50 ohm is inside the port in .sp and in transient alike);
* v(emf) is an AC ground for .sp, since the B source depends on time alone
vport1 rfin emf dc 0 ac 1 portnum 1 z0 50
* port 2: the 50 ohm load
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xpa rfin rfout vdd 0 iref en lp thawstack_pa lscale={lscale}
vdd vdd 0 {vdd}
iref vdd iref 100u
* EN high from the bench rail; LP from the mode
ven en 0 {vdd}
vlp lp 0 {lp*vdd}

.options method=gear reltol=1e-4

* the schedule, handed to the control section from the same parameters
.csparam lp={lp}
.csparam f0={f0} tau_bias={tau_bias} tramp={tramp} thold={thold} tstep={tstep} nsteps={nsteps}
.csparam tmax_tr={tmax_tr} tstop={tstop} tsim={tsim} vrail={vdd}
.csparam p01={p01} p02={p02} p03={p03} p04={p04} p05={p05} p06={p06} p07={p07} p08={p08}
.csparam p09={p09} p10={p10} p11={p11} p12={p12} p13={p13} p14={p14} p15={p15} p16={p16}
.csparam p17={p17} p18={p18} p19={p19}

.control
* refuse a mode other than 0 or 1
if lp <> 0 and lp <> 1
  echo "psweep: ERROR lp = $&lp, not 0 or 1"
  quit 1
end
print lp vrail f0 tau_bias tramp thold tstep nsteps tmax_tr tstop > psweep_schedule.txt
print p01 p02 p03 p04 p05 p06 p07 p08 p09 p10 >> psweep_schedule.txt
print p11 p12 p13 p14 p15 p16 p17 p18 p19 >> psweep_schedule.txt
* .sp first, with every vector (the S-parameters are no node vectors, and a .save line in the
* netlist drops them); then save only the nodes that the transient needs
sp lin 1 $&f0 $&f0
let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
print frequency s21_db s11_db > psweep_sp.txt
save v(emf) v(rfin) v(rfout) i(vdd) v(xpa.g) v(xpa.vg2)
* print step 10 x tmax: equal ones stopped the start with 'timestep too small' in the stress decks
let tprint = 10*tmax_tr
tran $&tprint $&tsim 0 $&tmax_tr
set wr_singlescale
set wr_vecnames
wrdata psweep_tran.txt v(emf) v(rfin) v(rfout) i(vdd) v(xpa.g) v(xpa.vg2)
.endc
.end
