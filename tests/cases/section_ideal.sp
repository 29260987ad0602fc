* Inverting first-order section 1 of scf_bump with ideal switches, capacitors and op-amp

* units of 1 pF: C1 = C2 = 50, CR1 = 1, CR2 = 2
.param cu=1p fc=10k fin=50 ain=0.5

* non-overlapping phases, p1 first; the end of p1 is the sampling instant
Vp1 p1 0 PULSE(0 1 0.5u 10n 10n 48.98u 100u)
Vp2 p2 0 PULSE(0 1 50.5u 10n 10n 48.98u 100u)
Vin vi 0 SIN(0 {ain} {fin})

* section
C1 vi x {50*cu}
C2 x vo {50*cu}
S1 vi a p1 0 swi
S2 b x p1 0 swi
S3 a 0 p2 0 swi
S4 b 0 p2 0 swi
CR1 a b {1*cu}
S5 x c p1 0 swi
S6 d vo p1 0 swi
S7 c 0 p2 0 swi
S8 d 0 p2 0 swi
CR2 c d {2*cu}
E1 vo 0 0 x 1e5

.model swi sw vt=0.5 vh=0 ron=1k roff=1e12
.options reltol=1e-6

.control
set num_threads=1
tran 0.2u 40m 0 0.5u
wrdata section.dat v(vi) v(vo)
.endc
.end
