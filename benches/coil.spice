* COIL FIXTURE
* Primary and secondary of 2.0 uH with Q of 30 at 13.56 MHz, coupling 0.4. The
* secondary capacitor is 68.9 pF less the IP's own differential pin capacitance
* (cpin), so that the loaded tank stays tuned.
.subckt bairect_coil ACP ACN AMP params: cpin=3p
Bsource drive 0 V = V(AMP)*sin(2*pi*13.56e6*time)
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
* detector on |V(ACP) - V(ACN)| charges in about 1 ns and decays with decay_tau,
* and its error is integrated into AMP with time constant tau and a bounded
* rate. The detector's mean sits half_period/(2*decay_tau) below the peak, so
* the target is scaled to match. After time freeze the amplitude holds.
.subckt bairect_leveler ACP ACN AMP TARGET params: start=1 tau=5u rate=0.2e6 freeze=1 decay_tau=5u
Bcharge 0 peak I = 10e-3*max(abs(V(ACP,ACN)) - V(peak), 0)
Cpeak peak 0 10p
Rdecay peak 0 {decay_tau/10p}

Bintegrate 0 AMP I = time < freeze ? max(min(V(AMP)*(V(TARGET)*(1 - 36.87n/(2*decay_tau)) - V(peak))/(V(TARGET)*tau), rate), -rate) : 0
Camp AMP 0 1 ic={start}
Rhold AMP 0 1t
.ends
