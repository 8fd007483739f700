.subckt odira_bias iref vp itail icm lo_gp32 lo_gn32 lo_gp16 lo_gn16 lo_gp8a lo_gn8a
+ lo_gp4 lo_gn4 lo_gp2 lo_gn2 lo_gp1a lo_gn1a lo_gp1b lo_gn1b
+ bias_en bias_en_n blk0 blk0_n vdd vss

* reference diode, cut and clamped in power-down
xsr iref bias_en nref vss sg13_hv_nmos w=4u l=0.45u ng=1      $ 25 uA at under 50 mV
xmr nref nref vss vss sg13_hv_nmos w=4u l=1u ng=1             $ 25 uA, 0.2 V overdrive
xcr nref bias_en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* pmos reference diode; vpd feeds the lo buffer, and the v/i sources through the filter
xmn1 vpd nref vss vss sg13_hv_nmos w=8u l=1u ng=1             $ 50 uA, 2x the diode
xmp1 vpd vpd vdd vdd sg13_hv_pmos w=8u l=1u ng=1               $ 50 uA; the v/i sources are 12.5x
xcp vpd bias_en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1         $ pulls vpd to vdd in power-down
xmpt itail vpd vdd vdd sg13_hv_pmos w=32u l=1u ng=4           $ 200 uA into the lo buffer tail diode
xmpc icm vpd vdd vdd sg13_hv_pmos w=10u l=1u ng=1             $ 62 uA into the lo buffer replica

* vp filter
xrvp vpd vp vss rppd w=0.5u l=96u                            $ 49 k; 1.0 to 1.4 MHz with xcvp and the gates
xcvp vp vdd cap_cmim w=36.5u l=36.5u                         $ 2 pF to vdd, the v/i sources' rail
xcpv vp bias_en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1         $ pulls vp to vdd in power-down

* late blk0_n from a local inverter, for what turns on at blk0; the level shifter's blk0_n falls about
* 1 ns before its blk0 rises, and a switch turned on in that gap kicks vpd while the bypass is still
* closed (the output dipped 2.4 dB after blk0 at tt)
xlp blk0_late_n blk0 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1     $ weak nmos, so the output falls late in blk0's edge
xln blk0_late_n blk0 vss vss sg13_hv_nmos w=1u l=1u ng=1

* filter bypass from bias_en until blk0
* xbpd, half of xbp2, takes back most of the channel charge that xbp2 leaves on vp when it opens,
* which the filter would otherwise hold for hundreds of ns
xbp1 vpd bias_en_n vb1 vdd sg13_hv_pmos w=10u l=0.4u ng=1     $ 1.6 to 4.7 k with xbp2; vp is within 1 mV by blk0 at ss, 105 C
xbp2 vb1 blk0 vp vdd sg13_hv_pmos w=10u l=0.4u ng=1
xbpd vp blk0_late_n vp vdd sg13_hv_pmos w=5u l=0.4u ng=1

* vpd fast replica from bias_en until blk0, 4x the diode at its current density
* its switches sit in the pmos drain and the nmos gate, not in a source: a drop in series with either
* source moves vpd in the bias slot, by 16 to 38 mV with source switches; both legs turn off on blk0,
* because a leg that stops 1 ns before the other kicks vpd through the still closed bypass
xmpr vr1 vpd vdd vdd sg13_hv_pmos w=32u l=1u ng=4             $ 200 uA, four copies of xmp1
xpr1 vr1 bias_en_n vr2 vdd sg13_hv_pmos w=20u l=0.4u ng=2     $ 0.16 to 0.35 V with xpr2; the replica keeps 0.5 V above saturation
xpr2 vr2 blk0 vpd vdd sg13_hv_pmos w=20u l=0.4u ng=2          $ next to vpd, so half its charge goes to vr1
xprd vpd blk0_late_n vpd vdd sg13_hv_pmos w=10u l=0.4u ng=1   $ half of xpr2, takes back the other half
xmnr vpd gr vss vss sg13_hv_nmos w=32u l=1u ng=4              $ 200 uA, four copies of xmn1
xgr1 nref bias_en gr1 vss sg13_hv_nmos w=1u l=0.45u ng=1      $ small, to leave little charge on nref
xgr2 gr1 blk0_late_n gr vss sg13_hv_nmos w=1u l=0.45u ng=1
xdr1 gr bias_en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xdr2 gr blk0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* vgq, steady divider; 2.5 k Thevenin holds the gates once the fast divider is off
xss vgtop bias_en_n vdd vdd sg13_hv_pmos w=20u l=0.4u ng=2      $ 0.1 k, cut in power-down
xrst vgtop vgq vss rppd w=1u l=15.2u                         $ 4.03 k, 4.13 k with the switch
xrsb vgq vss vss rppd w=1u l=24.2u                           $ 6.36 k, 0.606 of vdd at vgq

* the fast paths of vgq and icm stay on from bias_en until the core's first block is enabled, so that the
* lo buffer starts and settles on them; with gain code 0 they stay on while the bias is

* vgq, fast divider; the switches are a twentieth of its resistance, so their spread over the corners
* moves its ratio little
xpf1 vf1 bias_en_n vdd vdd sg13_hv_pmos w=160u l=0.4u ng=16    $ 17 ohm each
xpf2 vf2 blk0 vf1 vdd sg13_hv_pmos w=160u l=0.4u ng=16
xrft vf2 vgq vss rppd w=2u l=5u                              $ 0.69 k, 0.73 k with the switches
xrfb vgq vf3 vss rppd w=2u l=8.1u                            $ 1.09 k, 1.12 k with the switches, 0.44 k Thevenin
xnf1 vf3 bias_en vf4 vss sg13_hv_nmos w=80u l=0.45u ng=8        $ 14 ohm each
xnf2 vf4 blk0_n vss vss sg13_hv_nmos w=80u l=0.45u ng=8

* lo buffer common mode, a fast replica
* icm carries 7.5 pF of couplers through 5.3 k, about 45 ns on the 62 uA replica alone; the source's gate
* is switched rather than its supply, because a drop in series with the source would starve it and pull
* the replica's level down
xpgf1 cg1 bias_en_n vpd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xpgf2 cg blk0 cg1 vdd sg13_hv_pmos w=2u l=0.4u ng=1
xpuf1 cg bias_en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xpuf2 cg blk0_late_n vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1     $ late, not to pull vpd up through xpgf2
xmpcf icm cg vdd vdd sg13_hv_pmos w=80u l=1u ng=8                $ 0.5 mA, 8x the replica feed
xmcf icm icm rcf vss sg13_lv_nmos w=16u l=0.13u ng=8             $ 8 copies of the lo buffer's replica device
xrcf rcf cf3 vss rppd w=0.5u l=6.8u m=8                           $ with the switches, 8 copies of the replica's 3.7 k
xncf1 cf3 bias_en cf4 vss sg13_hv_nmos w=160u l=0.45u ng=16      $ 7 ohm each
xncf2 cf4 blk0_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16

* quad gate feed, 5.8 ns into each segment's gates and coupling
xri32p vgq lo_gp32 vss rppd w=0.5u l=3.8u                    $ 2 k
xri32n vgq lo_gn32 vss rppd w=0.5u l=3.8u
xri16p vgq lo_gp16 vss rppd w=0.5u l=7.6u                    $ 4 k
xri16n vgq lo_gn16 vss rppd w=0.5u l=7.6u
xri8ap vgq lo_gp8a vss rppd w=0.5u l=15.3u                   $ 8 k
xri8an vgq lo_gn8a vss rppd w=0.5u l=15.3u
xri4p vgq lo_gp4 vss rppd w=0.5u l=20u                       $ 10.4 k, for its larger coupler
xri4n vgq lo_gn4 vss rppd w=0.5u l=20u
xri2p vgq lo_gp2 vss rppd w=0.5u l=42.3u                     $ 21.9 k
xri2n vgq lo_gn2 vss rppd w=0.5u l=42.3u
xri1ap vgq lo_gp1a vss rppd w=0.5u l=60.7u                   $ 31.3 k, because at 64 k its own 6 fF would add 40% to the gates
xri1an vgq lo_gn1a vss rppd w=0.5u l=60.7u
xri1bp vgq lo_gp1b vss rppd w=0.5u l=60.7u
xri1bn vgq lo_gn1b vss rppd w=0.5u l=60.7u

* quad gate clamps in power-down, small because they load the gates
xcgq vgq bias_en_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xc32p lo_gp32 bias_en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xc32n lo_gn32 bias_en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xc16p lo_gp16 bias_en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xc16n lo_gn16 bias_en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xc8ap lo_gp8a bias_en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xc8an lo_gn8a bias_en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xc4p lo_gp4 bias_en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xc4n lo_gn4 bias_en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xc2p lo_gp2 bias_en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xc2n lo_gn2 bias_en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xc1ap lo_gp1a bias_en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xc1an lo_gn1a bias_en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xc1bp lo_gp1b bias_en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xc1bn lo_gn1b bias_en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

.ends odira_bias
