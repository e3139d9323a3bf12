* ==============================================================================
* coil.spice            Centre-tapped tank coil model
* ==============================================================================

* The PDK has no inductor, so the coil is ideal L, R, C and K, and it stays
* outside every drawn cell. Two coupled pi halves meet at the centre tap ct.
* Both windings run from tp towards tn, so a positive k aids the differential
* current. Ldiff = 2 Lh (1 + k) = 2.0 nH, and Rh sets Q = 10 at 1.6 GHz
* (Rp about 200 ohm).

.subckt coil tp ct tn
.param lh    = 0.6667n
.param rh    = 1.0
.param kc    = 0.5
.param cend  = 40f

* Half on tp
l1  tp  m1  {lh}
r1  m1  ct  {rh}
c1p tp  0   {cend}
c1c ct  0   {cend}

* Half on tn
r2  ct  m2  {rh}
l2  m2  tn  {lh}
c2p tn  0   {cend}
c2c ct  0   {cend}

k12 l1 l2 {kc}
.ends coil
