.subckt odira_core ia ib lo_gp32 lo_gn32 lo_gp16 lo_gn16 lo_gp8a lo_gn8a
+ lo_gp4 lo_gn4 lo_gp2 lo_gn2 lo_gp1a lo_gn1a lo_gp1b lo_gn1b
+ rf_p rf_n blk0 blk1 blk2 blk3 blk4 blk5 blk6 vss

* array A: input diode of 4 units, blocks of 1 1 2 4 8 16 32 units
xad ia ia vss vss sg13_hv_nmos w=64u l=1u ng=8              $ 4 units of 16/1, 0.2 V overdrive at 156 uA a unit
xa0 da0 ia vss vss sg13_hv_nmos w=16u l=1u ng=2             $ 1 unit
xa1 da1 ia vss vss sg13_hv_nmos w=16u l=1u ng=2             $ 1 unit
xa2 da2 ia vss vss sg13_hv_nmos w=32u l=1u ng=4             $ 2 units
xa3 da3 ia vss vss sg13_hv_nmos w=64u l=1u ng=8             $ 4 units
xa4 da4 ia vss vss sg13_hv_nmos w=128u l=1u ng=16           $ 8 units
xa5 da5 ia vss vss sg13_hv_nmos w=256u l=1u ng=32           $ 16 units
xa6 da6 ia vss vss sg13_hv_nmos w=512u l=1u ng=64           $ 32 units

* array A block switches, 5 um a unit for under 0.1 V at full envelope
xsa0 sa1b blk0 da0 vss sg13_hv_nmos w=5u l=0.45u ng=1
xsa1 sa1a blk1 da1 vss sg13_hv_nmos w=5u l=0.45u ng=1
xsa2 sa2 blk2 da2 vss sg13_hv_nmos w=10u l=0.45u ng=2
xsa3 sa4 blk3 da3 vss sg13_hv_nmos w=20u l=0.45u ng=4
xsa4 sa8a blk4 da4 vss sg13_hv_nmos w=40u l=0.45u ng=8
xsa5 sa16 blk5 da5 vss sg13_hv_nmos w=80u l=0.45u ng=16
xsa6 sa32 blk6 da6 vss sg13_hv_nmos w=160u l=0.45u ng=32

* array B, the same
xbd ib ib vss vss sg13_hv_nmos w=64u l=1u ng=8
xb0 db0 ib vss vss sg13_hv_nmos w=16u l=1u ng=2
xb1 db1 ib vss vss sg13_hv_nmos w=16u l=1u ng=2
xb2 db2 ib vss vss sg13_hv_nmos w=32u l=1u ng=4
xb3 db3 ib vss vss sg13_hv_nmos w=64u l=1u ng=8
xb4 db4 ib vss vss sg13_hv_nmos w=128u l=1u ng=16
xb5 db5 ib vss vss sg13_hv_nmos w=256u l=1u ng=32
xb6 db6 ib vss vss sg13_hv_nmos w=512u l=1u ng=64
xsb0 sb1b blk0 db0 vss sg13_hv_nmos w=5u l=0.45u ng=1
xsb1 sb1a blk1 db1 vss sg13_hv_nmos w=5u l=0.45u ng=1
xsb2 sb2 blk2 db2 vss sg13_hv_nmos w=10u l=0.45u ng=2
xsb3 sb4 blk3 db3 vss sg13_hv_nmos w=20u l=0.45u ng=4
xsb4 sb8a blk4 db4 vss sg13_hv_nmos w=40u l=0.45u ng=8
xsb5 sb16 blk5 db5 vss sg13_hv_nmos w=80u l=0.45u ng=16
xsb6 sb32 blk6 db6 vss sg13_hv_nmos w=160u l=0.45u ng=32

* quad segments, 6.25 um a unit for eta near 0.8 at 0.55 V of drive, each with its own gates
xq32a rf_p lo_gp32 sa32 vss sg13_hv_nmos w=200u l=0.45u ng=20
xq32b rf_n lo_gn32 sa32 vss sg13_hv_nmos w=200u l=0.45u ng=20
xq32c rf_n lo_gp32 sb32 vss sg13_hv_nmos w=200u l=0.45u ng=20
xq32d rf_p lo_gn32 sb32 vss sg13_hv_nmos w=200u l=0.45u ng=20
xq16a rf_p lo_gp16 sa16 vss sg13_hv_nmos w=100u l=0.45u ng=10
xq16b rf_n lo_gn16 sa16 vss sg13_hv_nmos w=100u l=0.45u ng=10
xq16c rf_n lo_gp16 sb16 vss sg13_hv_nmos w=100u l=0.45u ng=10
xq16d rf_p lo_gn16 sb16 vss sg13_hv_nmos w=100u l=0.45u ng=10
xq8aa rf_p lo_gp8a sa8a vss sg13_hv_nmos w=50u l=0.45u ng=10
xq8ab rf_n lo_gn8a sa8a vss sg13_hv_nmos w=50u l=0.45u ng=10
xq8ac rf_n lo_gp8a sb8a vss sg13_hv_nmos w=50u l=0.45u ng=10
xq8ad rf_p lo_gn8a sb8a vss sg13_hv_nmos w=50u l=0.45u ng=10

* segment 8b split by block, 4, 2, 1 and 1 units, each on its own gates; shared, its current density
* would fall eight times from code 4 to code 1 and the lower coarse steps would shrink; 3.125 um fingers
xq4a rf_p lo_gp4 sa4 vss sg13_hv_nmos w=25u l=0.45u ng=8
xq4b rf_n lo_gn4 sa4 vss sg13_hv_nmos w=25u l=0.45u ng=8
xq4c rf_n lo_gp4 sb4 vss sg13_hv_nmos w=25u l=0.45u ng=8
xq4d rf_p lo_gn4 sb4 vss sg13_hv_nmos w=25u l=0.45u ng=8
xq2a rf_p lo_gp2 sa2 vss sg13_hv_nmos w=12.5u l=0.45u ng=4
xq2b rf_n lo_gn2 sa2 vss sg13_hv_nmos w=12.5u l=0.45u ng=4
xq2c rf_n lo_gp2 sb2 vss sg13_hv_nmos w=12.5u l=0.45u ng=4
xq2d rf_p lo_gn2 sb2 vss sg13_hv_nmos w=12.5u l=0.45u ng=4
xq1aa rf_p lo_gp1a sa1a vss sg13_hv_nmos w=6.25u l=0.45u ng=2
xq1ab rf_n lo_gn1a sa1a vss sg13_hv_nmos w=6.25u l=0.45u ng=2
xq1ac rf_n lo_gp1a sb1a vss sg13_hv_nmos w=6.25u l=0.45u ng=2
xq1ad rf_p lo_gn1a sb1a vss sg13_hv_nmos w=6.25u l=0.45u ng=2
xq1ba rf_p lo_gp1b sa1b vss sg13_hv_nmos w=6.25u l=0.45u ng=2
xq1bb rf_n lo_gn1b sa1b vss sg13_hv_nmos w=6.25u l=0.45u ng=2
xq1bc rf_n lo_gp1b sb1b vss sg13_hv_nmos w=6.25u l=0.45u ng=2
xq1bd rf_p lo_gn1b sb1b vss sg13_hv_nmos w=6.25u l=0.45u ng=2

.ends odira_core
