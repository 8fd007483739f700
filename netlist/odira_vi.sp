.subckt odira_vi env_p env_n ia ib vp bias_en_n vdd vss

* current sources, 12.5x the bias diode
xsp sp vp vdd vdd sg13_hv_pmos w=100u l=1u ng=10          $ 0.625 mA at 0.5 V overdrive; long for matching
xsn sn vp vdd vdd sg13_hv_pmos w=100u l=1u ng=10

* degenerated pair, wells tied to sources
xpa ia env_n sn sn sg13_hv_pmos w=120u l=0.5u ng=12       $ 0.3 V overdrive at 0.625 mA, 2/gm near 0.5 k
xpb ib env_p sp sp sg13_hv_pmos w=120u l=0.5u ng=12
xrd sp sn vss rppd w=2u l=7.2u                            $ 0.96 k; with 2/gm gives m = 0.85 at 1.0 V
xcd sp sn cap_cmim w=33u l=33u                            $ 1.63 pF; with xrd a zero near the array diodes' pole; larger, the path peaks at ss_cold

* array diodes to vss in power-down; left free, they fall on leakage for several hundred ns
xcia ia bias_en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xcib ib bias_en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends odira_vi
