* COIL FIXTURE
* Primary and secondary of 2.0 uH with Q of 30 at 13.56 MHz, coupling 0.4. The
* secondary capacitor is 68.9 pF less the IP's own differential pin capacitance
* (cpin), so that the loaded tank stays tuned. The drive's amplitude ramps up
* over ramp, which keeps a preset rail from seeing the ring-up overshoot.
.subckt bairect_coil ACP ACN AMP params: cpin=3p ramp=1u
Bsource drive 0 V = V(AMP)*min(time/ramp, 1)*sin(2*pi*13.56e6*time)
Rsource drive primary1 50
Cprimary primary1 primary2 68.9p
Lprimary primary2 primary3 2.0u
Rprimary primary3 0 5.68
Lsecondary ACP secondary1 2.0u
Rsecondary secondary1 ACN 5.68
Ksecondary Lprimary Lsecondary 0.4
Ctune ACP ACN {68.9p - cpin}
Cpadp ACP 0 0.5p
Cpadn ACN 0 0.5p

* the secondary floats at dc
Rfloatp ACP 0 1g
Rfloatn ACN 0 1g
.ends

* LEVELER
* AMP is the source amplitude in volts and TARGET the wanted tank peak. A peak
* detector on |V(ACP) - V(ACN)| charges in about 1 ns and decays with
* decay_tau, so that it follows every half cycle's peak, and a 1 us low-pass
* averages it. An exponential decay over the half period (half_period) leaves
* the detector's mean at droop times the peak, so the average is divided by
* droop. AMP is the starting amplitude on node START plus a trim, into which
* the error is integrated with time constant tau and a bounded rate while
* ENABLE is high (1 V).
.subckt bairect_leveler ACP ACN AMP TARGET START ENABLE params: tau=4u rate=0.2e6 decay_tau=0.3u
.param half_period={0.5/13.56e6}
.param droop={decay_tau/half_period*(1 - exp(-half_period/decay_tau))}
Bcharge 0 peak I = 10e-3*max(abs(V(ACP,ACN)) - V(peak), 0)
Cpeak peak 0 10p
Rdecay peak 0 {decay_tau/10p}
Raverage peak average 100k
Caverage average 0 10p

Bintegrate 0 trim I = V(ENABLE) > 0.5 ? max(min(V(AMP)*(V(TARGET) - V(average)/droop)/(V(TARGET)*tau), rate), -rate) : 0
Ctrim trim 0 1 ic=0
Rtrim trim 0 1t
Bamp AMP 0 V = V(START) + V(trim)
.ends
