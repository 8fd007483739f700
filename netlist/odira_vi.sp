.subckt odira_vi env_p env_n ia ib vp bias_en_n f1 f1_n f2 f2_n f3 f3_n f4 f4_n f5 f5_n vdd vss

* current sources, 12.5x the bias diode
xsp sp vp vdd vdd sg13_hv_pmos w=100u l=1u ng=10          $ 0.625 mA at 0.5 V overdrive; long for matching
xsn sn vp vdd vdd sg13_hv_pmos w=100u l=1u ng=10

* degenerated pair, wells tied to sources
xpa ia env_n sn sn sg13_hv_pmos w=120u l=0.5u ng=12       $ 0.3 V overdrive at 0.625 mA, 2/gm near 0.5 k
xpb ib env_p sp sp sg13_hv_pmos w=120u l=0.5u ng=12

* fixed degeneration in two halves with the fine sections between them, so that the switches' 7 pF sits
* where the differential signal is zero at fine 0
xrda sp m0 vss rppd w=2u l=3.28u                          $ 0.46 k; with xrdb and the switches' 39 ohm at tt, the 0.96 k of m = 0.85
xrdb m5 sn vss rppd w=2u l=3.28u
xcda sp m0 cap_cmim w=47.8u l=47.8u                       $ 3.4 pF across each half keeps the zero of 0.96 k with 1.63 pF; larger, the path peaks at ss_cold
xcdb sn m5 cap_cmim w=47.8u l=47.8u                       $ top plate at sn, as xcda's at sp, so that both bottom plates sit on the quiet ends

* fine sections, each a count of one 56.4 ohm unit (a half or a quarter is two or four in parallel), sized on
* the v/i's dc sweep and the fine bench for about 1 dB a count, because the pair's 2/gm does not track rppd
* and the first counts lower eta at code 7
* section 1, 4.25 units
xu1a m0 u1a vss rppd w=4u l=0.6u
xu1b u1a u1b vss rppd w=4u l=0.6u
xu1c u1b u1c vss rppd w=4u l=0.6u
xu1d u1c u1d vss rppd w=4u l=0.6u
xu1q u1d n1 vss rppd w=4u l=0.6u m=4

* section 2, 4.5 units
xu2a n1 u2a vss rppd w=4u l=0.6u
xu2b u2a u2b vss rppd w=4u l=0.6u
xu2c u2b u2c vss rppd w=4u l=0.6u
xu2d u2c u2d vss rppd w=4u l=0.6u
xu2h u2d n2 vss rppd w=4u l=0.6u m=2

* section 3, 5 units
xu3a n2 u3a vss rppd w=4u l=0.6u
xu3b u3a u3b vss rppd w=4u l=0.6u
xu3c u3b u3c vss rppd w=4u l=0.6u
xu3d u3c u3d vss rppd w=4u l=0.6u
xu3e u3d n3 vss rppd w=4u l=0.6u

* section 4, 5.5 units
xu4a n3 u4a vss rppd w=4u l=0.6u
xu4b u4a u4b vss rppd w=4u l=0.6u
xu4c u4b u4c vss rppd w=4u l=0.6u
xu4d u4c u4d vss rppd w=4u l=0.6u
xu4e u4d u4e vss rppd w=4u l=0.6u
xu4h u4e n4 vss rppd w=4u l=0.6u m=2

* section 5, 6 units
xu5a n4 u5a vss rppd w=4u l=0.6u
xu5b u5a u5b vss rppd w=4u l=0.6u
xu5c u5b u5c vss rppd w=4u l=0.6u
xu5d u5c u5d vss rppd w=4u l=0.6u
xu5e u5d u5e vss rppd w=4u l=0.6u
xu5f u5e m5 vss rppd w=4u l=0.6u

* section switches, on while their enable is low; all of one size, 11 ohm at ss, 105 C, vdd 3.0 V with bcs
* passives, under 5% of the smallest section there, and 8 ohm at tt
xs1 n1 f1 m0 m0 sg13_hv_pmos w=1000u l=0.4u ng=100
xs2 n2 f2 n1 n1 sg13_hv_pmos w=1000u l=0.4u ng=100
xs3 n3 f3 n2 n2 sg13_hv_pmos w=1000u l=0.4u ng=100
xs4 n4 f4 n3 n3 sg13_hv_pmos w=1000u l=0.4u ng=100
xs5 m5 f5 n4 n4 sg13_hv_pmos w=1000u l=0.4u ng=100

* shorted dummies of half a switch on each side, on the complementary enable, take back the channel
* charge that a switch leaves on its section's ends as it opens, which the arrays would multiply sixteen times
xd1a m0 f1_n m0 m0 sg13_hv_pmos w=500u l=0.4u ng=50
xd1b n1 f1_n n1 n1 sg13_hv_pmos w=500u l=0.4u ng=50
xd2a n1 f2_n n1 n1 sg13_hv_pmos w=500u l=0.4u ng=50
xd2b n2 f2_n n2 n2 sg13_hv_pmos w=500u l=0.4u ng=50
xd3a n2 f3_n n2 n2 sg13_hv_pmos w=500u l=0.4u ng=50
xd3b n3 f3_n n3 n3 sg13_hv_pmos w=500u l=0.4u ng=50
xd4a n3 f4_n n3 n3 sg13_hv_pmos w=500u l=0.4u ng=50
xd4b n4 f4_n n4 n4 sg13_hv_pmos w=500u l=0.4u ng=50
xd5a n4 f5_n n4 n4 sg13_hv_pmos w=500u l=0.4u ng=50
xd5b m5 f5_n m5 m5 sg13_hv_pmos w=500u l=0.4u ng=50

* array diodes to vss in power-down; left free, they fall on leakage for several hundred ns
xcia ia bias_en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xcib ib bias_en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* the pair's sources to vss in power-down; left free, the degeneration's 14 pF drifts down on leakage for
* microseconds, and the dummies' gates on the complementary enables draw that drift from vdd
xcsp sp bias_en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xcsn sn bias_en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends odira_vi
