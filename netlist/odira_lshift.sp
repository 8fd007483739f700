.subckt odira_lshift a a_n y y_n vdd vss

* pull-downs
xn1 n1 a vss vss sg13_hv_nmos w=30u l=0.45u ng=2 $ beats xp1 and xp3 together with vdd_lo down to 0.8 V at -40 C
xn2 n2 a_n vss vss sg13_hv_nmos w=20u l=0.45u ng=2 $ beats xp2 alone, kept narrow for a light n2

* latch
xp1 n1 n2 vdd vdd sg13_hv_pmos w=0.4u l=1u ng=1 $ weak, so that xn1 wins at the lowest vdd_lo
xp2 n2 n1 vdd vdd sg13_hv_pmos w=0.4u l=1u ng=1 $ same as xp1, sets the rise time of n2

* off-state hold
xp3 n1 y vdd vdd sg13_hv_pmos w=0.4u l=1u ng=1 $ doubles the n1 pull-up while y is low, so the latch powers up off
xn3 n2 n1 vss vss sg13_hv_nmos w=0.4u l=1u ng=1 $ holds n2 low while vdd_lo is off, so the y buffer draws no current

* y buffer
xp4 b1 n2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ smallest load on n2
xn4 b1 n2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ smallest load on n2
xp5 c1 b1 vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 $ fan-out of about 4
xn5 c1 b1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ fan-out of about 4
xp6 d1 c1 vdd vdd sg13_hv_pmos w=12u l=0.4u ng=2 $ fan-out of about 3
xn6 d1 c1 vss vss sg13_hv_nmos w=6u l=0.45u ng=2 $ fan-out of about 3
xp7 y d1 vdd vdd sg13_hv_pmos w=40u l=0.4u ng=8 $ 2 pF rises in 1.2 ns at ss, 105 C, 3.0 V
xn7 y d1 vss vss sg13_hv_nmos w=20u l=0.45u ng=4 $ 2 pF falls in 0.9 ns at ss, 105 C, 3.0 V

* y_n buffer
xp8 b2 n1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ smallest load on n1
xn8 b2 n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ smallest load on n1
xp9 c2 b2 vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 $ fan-out of about 4
xn9 c2 b2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ fan-out of about 4
xp10 d2 c2 vdd vdd sg13_hv_pmos w=12u l=0.4u ng=2 $ fan-out of about 3
xn10 d2 c2 vss vss sg13_hv_nmos w=6u l=0.45u ng=2 $ fan-out of about 3
xp11 y_n d2 vdd vdd sg13_hv_pmos w=40u l=0.4u ng=8 $ same drive as y, for 2 pF
xn11 y_n d2 vss vss sg13_hv_nmos w=20u l=0.45u ng=4 $ same drive as y, for 2 pF

.ends odira_lshift
