.subckt drv_cur in pad vdd vss
xp1 n1 in vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
xn1 n1 in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp2 n2 n1 vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=1
xn2 n2 n1 vss vss sg13_lv_nmos w=2.74u l=0.13u ng=1
xp3 n3 n2 vdd vdd sg13_lv_pmos w=11.71u l=0.13u ng=2
xn3 n3 n2 vss vss sg13_lv_nmos w=5.02u l=0.13u ng=1
xp4 n4 n3 vdd vdd sg13_lv_pmos w=21.43u l=0.13u ng=4
xn4 n4 n3 vss vss sg13_lv_nmos w=9.18u l=0.13u ng=2
xp5 n5 n4 vdd vdd sg13_lv_pmos w=39.2u l=0.13u ng=8
xn5 n5 n4 vss vss sg13_lv_nmos w=16.8u l=0.13u ng=4
xp6 n6 n5 vdd vdd sg13_lv_pmos w=71.71u l=0.13u ng=14
xn6 n6 n5 vss vss sg13_lv_nmos w=30.73u l=0.13u ng=8
xp7 n7 n6 vdd vdd sg13_lv_pmos w=121.47u l=0.13u ng=24
xn7 n7 n6 vss vss sg13_lv_nmos w=60.72u l=0.13u ng=15
xpo dp n7 vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48
xno dn n7 vss vss sg13_lv_nmos w=86u l=0.13u ng=22
xru dp pad vss rppd w=5u l=0.5u
xrd dn pad vss rppd w=5u l=0.5u
cwn6 n6 vss c={8.2f*cap_cpara}
cwn7 n7 vss c={15.6f*cap_cpara}
cwdp dp vss c={11.8f*cap_cpara}
cwdn dn vss c={6.3f*cap_cpara}
.ends drv_cur

.subckt drv_new in pad vdd vss
xp1 n1 in vdd vdd sg13_lv_pmos w=3.29u l=0.13u ng=2
xn1 n1 in vss vss sg13_lv_nmos w=1.71u l=0.13u ng=2
xp2 n2 n1 vdd vdd sg13_lv_pmos w=5.31u l=0.13u ng=2
xn2 n2 n1 vss vss sg13_lv_nmos w=2.65u l=0.13u ng=2
xp3 n3 n2 vdd vdd sg13_lv_pmos w=8.44u l=0.13u ng=2
xn3 n3 n2 vss vss sg13_lv_nmos w=4.22u l=0.13u ng=2
xp4 n4 n3 vdd vdd sg13_lv_pmos w=13.42u l=0.13u ng=2
xn4 n4 n3 vss vss sg13_lv_nmos w=6.71u l=0.13u ng=2
xp5 n5 n4 vdd vdd sg13_lv_pmos w=21.34u l=0.13u ng=4
xn5 n5 n4 vss vss sg13_lv_nmos w=10.67u l=0.13u ng=2
xp6 n6 n5 vdd vdd sg13_lv_pmos w=33.95u l=0.13u ng=6
xn6 n6 n5 vss vss sg13_lv_nmos w=16.97u l=0.13u ng=4
xp7 n7 n6 vdd vdd sg13_lv_pmos w=54.0u l=0.13u ng=10
xn7 n7 n6 vss vss sg13_lv_nmos w=27.0u l=0.13u ng=6
xp8 n8 n7 vdd vdd sg13_lv_pmos w=85.89u l=0.13u ng=18
xn8 n8 n7 vss vss sg13_lv_nmos w=42.95u l=0.13u ng=10
xp9 n9 n8 vdd vdd sg13_lv_pmos w=136.63u l=0.13u ng=28
xn9 n9 n8 vss vss sg13_lv_nmos w=68.31u l=0.13u ng=18
xpo dp n9 vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48
xno dn n9 vss vss sg13_lv_nmos w=86u l=0.13u ng=22
xru dp pad vss rppd w=5u l=0.5u
xrd dn pad vss rppd w=5u l=0.5u
cwn7 n7 vss c={6.8f*cap_cpara}
cwn8 n8 vss c={10.6f*cap_cpara}
cwn9 n9 vss c={15.6f*cap_cpara}
cwdp dp vss c={11.8f*cap_cpara}
cwdn dn vss c={6.3f*cap_cpara}
.ends drv_new
