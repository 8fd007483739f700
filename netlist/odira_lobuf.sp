.subckt odira_lobuf lo_p lo_n lo_gp32 lo_gn32 lo_gp16 lo_gn16 lo_gp8a lo_gn8a
+ lo_gp4 lo_gn4 lo_gp2 lo_gn2 lo_gp1a lo_gn1a lo_gp1b lo_gn1b
+ itail icm lo_en_n bias_en_n vdd_lo vss

* input coupling and common mode
* every cap_cmim lists its top plate first, as LVS reads a MIM; the Metal5 bottom plate, with 10 to 17 fF to
* substrate against the top plate's 4 to 6 fF, sits on the lower impedance side: the 50 ohm LO here, the
* 120 ohm first-stage drains at the interstage and the output pairs' drains at the outputs
xcip inp lo_p cap_cmim w=30u l=30u                 $ 1.35 pF, 10x the stage 1 gate load
xcin inn lo_n cap_cmim w=30u l=30u                 $ 1.35 pF, 10x the stage 1 gate load
xrip inp icm vss rppd w=0.5u l=10u                 $ 5.3 k, below 1% loss at the input
xrin inn icm vss rppd w=0.5u l=10u                 $ 5.3 k, below 1% loss at the input

* common-mode replica
xmcm icm icm rcm vss sg13_lv_nmos w=2u l=0.13u ng=1          $ 1/16 of a stage 1 device at half its density
xrcm rcm vss vss rppd w=0.5u l=7u                           $ 3.7 k at 62 uA puts 0.23 V under the pairs

* input clamp, released by lo_en
xsc1 inp lo_en_n inn vss sg13_hv_nmos w=20u l=0.45u ng=4     $ 25 ohm across the inputs at 3.3 V gate
xsc2 inp lo_en_n icm vss sg13_hv_nmos w=4u l=0.45u ng=1      $ holds the clamped inputs at the replica level

* tail bias
xmtd itail itail vss vss sg13_lv_nmos w=4.2u l=0.26u ng=1          $ diode at 200 uA; narrower than 1/20 of a tail for its higher vds
xsct itail bias_en_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1     $ tail gate clamp in power-down
xscm icm bias_en_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1    $ replica clamp in power-down

* stage 1
xm1p s1n inp t1 vss sg13_lv_nmos w=128u l=0.13u ng=32         $ 3.1 mA a side; wide for gm, the pole is at the output
xm1n s1p inn t1 vss sg13_lv_nmos w=128u l=0.13u ng=32
xr1p vdd_lo s1p vss rppd w=2u l=0.65u                        $ 120 ohm; lower loses gain at 105 C, higher loses bandwidth
xr1n vdd_lo s1n vss rppd w=2u l=0.65u
xmt1 t1 itail vss vss sg13_lv_nmos w=145u l=0.26u ng=29        $ 6.3 mA; the first stage's gain sets the drive at 105 C

* interstage coupling
xc2p in2p s1p cap_cmim w=40u l=40u                           $ 2.4 pF against 0.3 pF of stage 2 gates
xc2n in2n s1n cap_cmim w=40u l=40u
xr2p in2p icm vss rppd w=0.5u l=10u
xr2n in2n icm vss rppd w=0.5u l=10u

* stage 2, one pair for each quad segment, current in proportion to its width, 12.9 mA in all
xm2pa s2n32 in2p t2a vss sg13_lv_nmos w=96u l=0.13u ng=24     $ 3.2 mA a side; wider loads stage 1 more than it gains
xm2na s2p32 in2n t2a vss sg13_lv_nmos w=96u l=0.13u ng=24
xmt2a t2a itail vss vss sg13_lv_nmos w=170u l=0.26u ng=68      $ 6.5 mA
xm2pb s2n16 in2p t2b vss sg13_lv_nmos w=48u l=0.13u ng=12     $ 1.6 mA a side
xm2nb s2p16 in2n t2b vss sg13_lv_nmos w=48u l=0.13u ng=12
xmt2b t2b itail vss vss sg13_lv_nmos w=85u l=0.26u ng=34       $ 3.2 mA
xm2pc s2n8a in2p t2c vss sg13_lv_nmos w=24u l=0.13u ng=6      $ 0.8 mA a side
xm2nc s2p8a in2n t2c vss sg13_lv_nmos w=24u l=0.13u ng=6
xmt2c t2c itail vss vss sg13_lv_nmos w=42.5u l=0.26u ng=17     $ 1.6 mA

* segment 8b's pair split with its sub-segments, so that each part's drive does not depend on which
* others conduct
* a small sub-segment's gate feed and clamp add capacitance that does not scale down with it, so the
* 1 unit pairs take more than their share of current and sub-segment 4, behind a larger coupler, less
xm2pd4 s2n4 in2p t2d4 vss sg13_lv_nmos w=12u l=0.13u ng=6     $ 0.37 mA a side
xm2nd4 s2p4 in2n t2d4 vss sg13_lv_nmos w=12u l=0.13u ng=6
xmt2d4 t2d4 itail vss vss sg13_lv_nmos w=19.6u l=0.26u ng=8     $ 0.74 mA, 8% under its share
xm2pd2 s2n2 in2p t2d2 vss sg13_lv_nmos w=6u l=0.13u ng=2      $ 0.2 mA a side
xm2nd2 s2p2 in2n t2d2 vss sg13_lv_nmos w=6u l=0.13u ng=2
xmt2d2 t2d2 itail vss vss sg13_lv_nmos w=10.8u l=0.26u ng=4     $ 0.41 mA, its share; 2.7 um fingers on the layout grid, 0.5% over 10.75 um
xm2pd1a s2n1a in2p t2d1a vss sg13_lv_nmos w=4u l=0.13u ng=2   $ 0.12 mA a side, widened with the current
xm2nd1a s2p1a in2n t2d1a vss sg13_lv_nmos w=4u l=0.13u ng=2
xmt2d1a t2d1a itail vss vss sg13_lv_nmos w=6u l=0.26u ng=2      $ 0.23 mA, 16% over its share, as its feed and clamp add a quarter to its gate load
xm2pd1b s2n1b in2p t2d1b vss sg13_lv_nmos w=4u l=0.13u ng=2
xm2nd1b s2p1b in2n t2d1b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmt2d1b t2d1b itail vss vss sg13_lv_nmos w=6u l=0.26u ng=2

* stage 2 loads, 0.42 V drop at full switching
xr2pa1 vdd_lo s2p32 vss rppd w=4u l=3.5u                      $ 240 ohm, two give 120 ohm
xr2pa2 vdd_lo s2p32 vss rppd w=4u l=3.5u
xr2na1 vdd_lo s2n32 vss rppd w=4u l=3.5u
xr2na2 vdd_lo s2n32 vss rppd w=4u l=3.5u
xr2pb vdd_lo s2p16 vss rppd w=4u l=3.5u                       $ 240 ohm
xr2nb vdd_lo s2n16 vss rppd w=4u l=3.5u
xr2pc vdd_lo s2p8a vss rppd w=2u l=3.5u                       $ 480 ohm
xr2nc vdd_lo s2n8a vss rppd w=2u l=3.5u
xr2pd4 vdd_lo s2p4 vss rppd w=1u l=3.86u                     $ 1.07 k, every sub-pair keeping 8a's i r drop and headroom
xr2nd4 vdd_lo s2n4 vss rppd w=1u l=3.86u
xr2pd2 vdd_lo s2p2 vss rppd w=0.5u l=3.5u                    $ 1.94 k
xr2nd2 vdd_lo s2n2 vss rppd w=0.5u l=3.5u
xr2pd1a vdd_lo s2p1a vss rppd w=0.5u l=6.3u                  $ 3.38 k
xr2nd1a vdd_lo s2n1a vss rppd w=0.5u l=6.3u
xr2pd1b vdd_lo s2p1b vss rppd w=0.5u l=6.3u
xr2nd1b vdd_lo s2n1b vss rppd w=0.5u l=6.3u

* output coupling, 5.5 pF a side in all, with segments 32 to 8a at 6.7x their gate capacitance
* the bottom plate (17.4 fF to substrate at 41 um, 2.3 fF at 10.5 um, extracted) loads the 120 ohm to 3.4 k
* drain rather than the quad gate, whose swing is Cc/(Cc+Cg+Cpar); the gate takes the top plate's 5.8 and 1.4 fF
xcopa lo_gp32 s2p32 cap_cmim w=41u l=41u                      $ 2.5 pF
xcona lo_gn32 s2n32 cap_cmim w=41u l=41u
xcopb lo_gp16 s2p16 cap_cmim w=29u l=29u                      $ 1.26 pF
xconb lo_gn16 s2n16 cap_cmim w=29u l=29u
xcopc lo_gp8a s2p8a cap_cmim w=20.5u l=20.5u                  $ 0.63 pF
xconc lo_gn8a s2n8a cap_cmim w=20.5u l=20.5u
xcopd4 lo_gp4 s2p4 cap_cmim w=18.25u l=18.25u                $ 0.5 pF, 1.6x its share, so the pair can spare current
xcond4 lo_gn4 s2n4 cap_cmim w=18.25u l=18.25u
xcopd2 lo_gp2 s2p2 cap_cmim w=12.5u l=12.5u                  $ 0.23 pF, 1.5x its share, against its feed's capacitance
xcond2 lo_gn2 s2n2 cap_cmim w=12.5u l=12.5u
xcopd1a lo_gp1a s2p1a cap_cmim w=10.5u l=10.5u               $ 0.17 pF, 2x its share, against its feed's capacitance
xcond1a lo_gn1a s2n1a cap_cmim w=10.5u l=10.5u
xcopd1b lo_gp1b s2p1b cap_cmim w=10.5u l=10.5u
xcond1b lo_gn1b s2n1b cap_cmim w=10.5u l=10.5u

.ends odira_lobuf
