* vupe_deskew: per-lane clock deskew line, 64 codes, with complementary outputs for two slicers
* Function: cke = in delayed by a code-set amount, code 0..63 on k5..k0 (k5 the MSB), a larger
*   code a longer delay; cko = not cke. cke clocks the even slicer, cko the odd slicer.
* Operation: the clock passes 17 inverters s1..s17; each of s1..s16 carries switched loads on its
*   output. A load unit is an NMOS gate capacitor whose source/drain sit on line kn<b> and a
*   PMOS gate capacitor whose source/drain sit on line kp<b>. With bit b set, kn<b> = 0 and
*   kp<b> = vdd: the NMOS capacitor inverts while the node is above its threshold and the PMOS
*   capacitor while it is below vdd - |Vtp|, so the node sees the gate capacitance over the whole
*   swing, on rising and falling edges alike. With bit b clear, kn<b> = vdd and kp<b> = 0: no
*   channel can form, and only overlap and depletion capacitance remain. The codes are static: the
*   lines carry only the channel charge that each edge moves.
* Topology:
*   - code drivers (xd<b>a/b/c): k<b> -> kx<b> (1u/2u, light pin load) -> kp<b> (16u/32u)
*     -> kn<b> (16u/32u), one set a bit.
*   - delay stages xn<s>/xp<s>, s = 1..17, identical inverters; loads xcn<s>_<b>/xcp<s>_<b>
*     (m = units of bit b on stage s). The 63 units are spread evenly: k5 2 units on every
*     loaded stage, k4 1 on every loaded stage, k3 1 on s1,2,5,6,9,10,13,14, k2 1 on s3,4,11,12,
*     k1 1 on s7,8, k0 a half unit on each of s15 and s16. Every stage then holds 4 units at
*     code 63 (s15, s16 3.5), and every code moves the loads of neighbouring stages of both edge
*     senses, so the delay is close to linear in the code and the 31 -> 32 and 15 -> 16 carries
*     stay monotonic (each stage's share follows its own load, which changes by at most one unit
*     between adjacent codes).
*   - s17 is unloaded: stage 16 sees a regular next stage rather than the splitter.
*   - splitter: xna/xpa invert s17 to a; xtn/xtp (an always-on transmission gate, about one
*     inverter's delay) pass s17 to b; xxn1/xxp1, xxn2/xxp2 are a weak cross-coupled pair that
*     holds a and b complementary and pulls their crossings together.
*   - output drivers xone/xope (cke = not b) and xono/xopo (cko = not a).
*   - cw*: estimated wiring, written as the kit's parasitic-capacitance model is (a capacitor times
*     the corner's cap_cpara), since signoff's cell reader does not take the kit's cparasitic
*     subcircuit inside a cell. Floorplan (no layout exists): the six code-line driver sets in a
*     column about 10 um wide at the left; the 17 stages in one row at a 6 um pitch (each stage's
*     inverter and its up to eight unit gates, N units in one row and P units in the other, about
*     100 um in all); the splitter and output drivers at the right end. Lengths at the kit's
*     OpenROAD platform's figures (setRC.tcl: Metal2 0.169 fF/um, Metal3 0.183 fF/um):
*     s1..s17 1.4 fF each (about 8 um of Metal2: the stage's drains, its unit gates and the next
*     stage's gate); a, b 0.9 fF (5 um); kx0..kx5 0.5 fF (3 um, inside a driver set); the code
*     lines kn<b>/kp<b> in Metal3 along the row from the driver column to the farthest stage that
*     bit loads, plus a 3 um drop into each loaded stage: k5 and k4 27 fF each (103 um + 16 drops),
*     k3 21 fF (91 um + 8), k2 16.5 fF (79 um + 4), k1 11 fF (55 um + 2), k0 19.6 fF (103 um + 2).
*     The ports' nets (in, cke, cko, k0..k5) are the level above's (vupe_rx: 7 fF on cke and cko).
* Sizes (bench deskew: cke and cko on the clock pins of two vupe_slicer, plus 7 fF of wire; codes
*   0..63 each corner; the figures below are of the slicers of then, 16.0..18.8 fF a clock pin. Since
*   2026-12-23 a pin is 40..46 fF (vupe_slicer's header: its 24u tail), and bench deskew gives range
*   1.41 / 1.87 / 1.11 UI, largest step 11.9 / 15.9 / 9.4 ps, smallest 10.2 / 13.8 / 8.0 ps at tt /
*   slow / fast and cke's duty 51.6 / 51.8 / 50.8 % from in's 50.2 / 50.2 / 50.1 % at code 0, CI run
*   of eb9a46b; the edges into the pin and the delays of the table below were not read again):
*   - stage inverters 2u/4u (ng=2), L 0.13u: with a unit of two 0.53u x 1.0u gates they give a
*     mean step of 11.2 ps at tt, 8.8 ps at fast (range 1.11 UI >= 1) and 14.9 ps at slow
*     (largest 15.8 ps <= 20). P:N = 2 keeps the rising and the falling step of each code within
*     0.6 ps of each other (bench, every corner).
*   - sixteen loaded stages of at most 4 units: with eight stages of 8 units the nodes at slow
*     did not settle in a half period, and the delay of an edge depended on the previous one.
*   - MOS gate capacitors, not cap_cmim: the mean step moves 1.7x from fast to slow as MOS
*     capacitance (bench), against 2.5x as a cap_cmim behind an NMOS switch in an earlier scratch
*     run (the switch and the MIM corner, +-10 %, both widen it), which left no room under the
*     20 ps step at slow.
*   - unit L 1.0u rather than 0.5u at the same area: less overlap capacitance, so less of the
*     code-0 delay is spent on loads that are switched off.
*   - line drivers 16u/32u: with 4u/8u the lines bounced under the channel charge, and a unit's
*     weight depended on its bit (the 15 -> 16 step was 15.1 ps against 12.7 ps mean at tt).
*   - splitter 2u/4u, cross-coupled pair 0.5u/1u, output drivers 3u/6u (ng=2): cke and cko edges
*     28-73 ps (10-90 %, cke 36-73, cko 28-59; scratch runs of the bench's circuit at codes 0
*     and 63, 2026-12-20) into a slicer clock pin, full swing. Bench deskew: cko rises after cke
*     by 507.4 ps tt, 506.7 ps slow, 502.1 ps fast at code 0 (half a period + 7.4, 6.7, 2.1 ps;
*     worst over the codes +8.8, +7.5, +2.4 ps); cke's duty at code 0 is 51.2, 51.3, 50.5 %
*     (worst 51.4, 51.4, 50.5 %), 0.4..1.2 % above that of in (50.2, 50.3, 50.1 %).
* Measured in the deskew bench with the wiring above (signoff sim signoff/vupe.toml deskew, one run
*   a corner, 2026-12-20; 64 codes, one rising and one falling edge a code), delay in -> cke at
*   vdd/2, rising / falling:
*   tt   code 0  765 / 775 ps, code 63 1472 / 1482 ps: range 1.41 UI, steps 9.9 .. 11.8 ps
*   slow code 0 1089 / 1099 ps, code 63 2025 / 2035 ps: range 1.87 UI, steps 13.6 .. 15.8 ps
*   fast code 0  556 / 559 ps, code 63 1112 / 1115 ps: range 1.11 UI, steps 7.7 .. 9.4 ps
*   The wiring added 36 / 58 / 23 ps at code 0 (tt / slow / fast) and moved no row: before it the
*   same bench gave 1.41 / 1.87 / 1.11 UI, largest steps 11.8 / 15.8 / 9.5 ps, smallest
*   10.2 / 13.6 / 7.9 ps (tt: a run of 2026-12-20 before the wiring; slow, fast: 2026-12-19).
* Load on in: one 2u/4u inverter input; k<b>: one 1u/2u inverter input.
* Ports: in (clock in), k0..k5 (code in, static), cke cko (clock out), vdd vss
.subckt vupe_deskew in k0 k1 k2 k3 k4 k5 cke cko vdd vss
* code-line drivers, one set a bit: k -> kx (small, light pin load) -> kp (= k) -> kn (= not k)
* bit 0
xdn0a kx0 k0 vss vss sg13_lv_nmos w=1u l=0.13u
xdp0a kx0 k0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn0b kp0 kx0 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xdp0b kp0 kx0 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
xdn0c kn0 kp0 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xdp0c kn0 kp0 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
* bit 1
xdn1a kx1 k1 vss vss sg13_lv_nmos w=1u l=0.13u
xdp1a kx1 k1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn1b kp1 kx1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xdp1b kp1 kx1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
xdn1c kn1 kp1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xdp1c kn1 kp1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
* bit 2
xdn2a kx2 k2 vss vss sg13_lv_nmos w=1u l=0.13u
xdp2a kx2 k2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn2b kp2 kx2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xdp2b kp2 kx2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
xdn2c kn2 kp2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xdp2c kn2 kp2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
* bit 3
xdn3a kx3 k3 vss vss sg13_lv_nmos w=1u l=0.13u
xdp3a kx3 k3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn3b kp3 kx3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xdp3b kp3 kx3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
xdn3c kn3 kp3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xdp3c kn3 kp3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
* bit 4
xdn4a kx4 k4 vss vss sg13_lv_nmos w=1u l=0.13u
xdp4a kx4 k4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn4b kp4 kx4 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xdp4b kp4 kx4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
xdn4c kn4 kp4 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xdp4c kn4 kp4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
* bit 5
xdn5a kx5 k5 vss vss sg13_lv_nmos w=1u l=0.13u
xdp5a kx5 k5 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn5b kp5 kx5 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xdp5b kp5 kx5 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
xdn5c kn5 kp5 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xdp5c kn5 kp5 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
* stage 1
xn1 s1 in vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp1 s1 in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn1_3 kn3 s1 kn3 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp1_3 kp3 s1 kp3 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn1_4 kn4 s1 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp1_4 kp4 s1 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn1_5 kn5 s1 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp1_5 kp5 s1 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 2
xn2 s2 s1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp2 s2 s1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn2_3 kn3 s2 kn3 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp2_3 kp3 s2 kp3 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn2_4 kn4 s2 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp2_4 kp4 s2 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn2_5 kn5 s2 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp2_5 kp5 s2 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 3
xn3 s3 s2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp3 s3 s2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn3_2 kn2 s3 kn2 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp3_2 kp2 s3 kp2 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn3_4 kn4 s3 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp3_4 kp4 s3 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn3_5 kn5 s3 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp3_5 kp5 s3 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 4
xn4 s4 s3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp4 s4 s3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn4_2 kn2 s4 kn2 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp4_2 kp2 s4 kp2 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn4_4 kn4 s4 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp4_4 kp4 s4 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn4_5 kn5 s4 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp4_5 kp5 s4 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 5
xn5 s5 s4 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp5 s5 s4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn5_3 kn3 s5 kn3 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp5_3 kp3 s5 kp3 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn5_4 kn4 s5 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp5_4 kp4 s5 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn5_5 kn5 s5 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp5_5 kp5 s5 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 6
xn6 s6 s5 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp6 s6 s5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn6_3 kn3 s6 kn3 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp6_3 kp3 s6 kp3 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn6_4 kn4 s6 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp6_4 kp4 s6 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn6_5 kn5 s6 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp6_5 kp5 s6 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 7
xn7 s7 s6 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp7 s7 s6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn7_1 kn1 s7 kn1 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp7_1 kp1 s7 kp1 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn7_4 kn4 s7 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp7_4 kp4 s7 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn7_5 kn5 s7 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp7_5 kp5 s7 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 8
xn8 s8 s7 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp8 s8 s7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn8_1 kn1 s8 kn1 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp8_1 kp1 s8 kp1 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn8_4 kn4 s8 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp8_4 kp4 s8 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn8_5 kn5 s8 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp8_5 kp5 s8 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 9
xn9 s9 s8 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp9 s9 s8 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn9_3 kn3 s9 kn3 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp9_3 kp3 s9 kp3 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn9_4 kn4 s9 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp9_4 kp4 s9 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn9_5 kn5 s9 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp9_5 kp5 s9 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 10
xn10 s10 s9 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp10 s10 s9 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn10_3 kn3 s10 kn3 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp10_3 kp3 s10 kp3 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn10_4 kn4 s10 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp10_4 kp4 s10 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn10_5 kn5 s10 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp10_5 kp5 s10 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 11
xn11 s11 s10 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp11 s11 s10 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn11_2 kn2 s11 kn2 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp11_2 kp2 s11 kp2 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn11_4 kn4 s11 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp11_4 kp4 s11 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn11_5 kn5 s11 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp11_5 kp5 s11 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 12
xn12 s12 s11 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp12 s12 s11 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn12_2 kn2 s12 kn2 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp12_2 kp2 s12 kp2 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn12_4 kn4 s12 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp12_4 kp4 s12 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn12_5 kn5 s12 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp12_5 kp5 s12 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 13
xn13 s13 s12 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp13 s13 s12 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn13_3 kn3 s13 kn3 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp13_3 kp3 s13 kp3 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn13_4 kn4 s13 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp13_4 kp4 s13 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn13_5 kn5 s13 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp13_5 kp5 s13 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 14
xn14 s14 s13 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp14 s14 s13 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn14_3 kn3 s14 kn3 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp14_3 kp3 s14 kp3 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn14_4 kn4 s14 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp14_4 kp4 s14 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn14_5 kn5 s14 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp14_5 kp5 s14 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 15
xn15 s15 s14 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp15 s15 s14 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn15_0 kn0 s15 kn0 vss sg13_lv_nmos w=0.265u l=1u m=1
xcp15_0 kp0 s15 kp0 vdd sg13_lv_pmos w=0.265u l=1u m=1
xcn15_4 kn4 s15 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp15_4 kp4 s15 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn15_5 kn5 s15 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp15_5 kp5 s15 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 16
xn16 s16 s15 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp16 s16 s15 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcn16_0 kn0 s16 kn0 vss sg13_lv_nmos w=0.265u l=1u m=1
xcp16_0 kp0 s16 kp0 vdd sg13_lv_pmos w=0.265u l=1u m=1
xcn16_4 kn4 s16 kn4 vss sg13_lv_nmos w=0.53u l=1u m=1
xcp16_4 kp4 s16 kp4 vdd sg13_lv_pmos w=0.53u l=1u m=1
xcn16_5 kn5 s16 kn5 vss sg13_lv_nmos w=0.53u l=1u m=2
xcp16_5 kp5 s16 kp5 vdd sg13_lv_pmos w=0.53u l=1u m=2
* stage 17: unloaded, so that stage 16 sees a regular next stage
xn17 s17 s16 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp17 s17 s16 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* splitter: a = not s17 (inverter), b = s17 (always-on transmission gate), weak cross-coupled pair holds a = not b
xna a s17 vss vss sg13_lv_nmos w=2u l=0.13u
xpa a s17 vdd vdd sg13_lv_pmos w=4u l=0.13u
xtn s17 vdd b vss sg13_lv_nmos w=2u l=0.13u
xtp s17 vss b vdd sg13_lv_pmos w=4u l=0.13u
xxn1 b a vss vss sg13_lv_nmos w=0.5u l=0.13u
xxp1 b a vdd vdd sg13_lv_pmos w=1u l=0.13u
xxn2 a b vss vss sg13_lv_nmos w=0.5u l=0.13u
xxp2 a b vdd vdd sg13_lv_pmos w=1u l=0.13u
* output drivers: cke = not b (in phase with in), cko = not a
xone cke b vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xope cke b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xono cko a vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xopo cko a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
* estimated wiring (floorplan above): the kit's cparasitic equation (c * cap_cpara) as plain
* capacitors, since signoff's cell reader does not take the cparasitic subcircuit inside a cell
cws1 s1 vss c={1.4f*cap_cpara}
cws2 s2 vss c={1.4f*cap_cpara}
cws3 s3 vss c={1.4f*cap_cpara}
cws4 s4 vss c={1.4f*cap_cpara}
cws5 s5 vss c={1.4f*cap_cpara}
cws6 s6 vss c={1.4f*cap_cpara}
cws7 s7 vss c={1.4f*cap_cpara}
cws8 s8 vss c={1.4f*cap_cpara}
cws9 s9 vss c={1.4f*cap_cpara}
cws10 s10 vss c={1.4f*cap_cpara}
cws11 s11 vss c={1.4f*cap_cpara}
cws12 s12 vss c={1.4f*cap_cpara}
cws13 s13 vss c={1.4f*cap_cpara}
cws14 s14 vss c={1.4f*cap_cpara}
cws15 s15 vss c={1.4f*cap_cpara}
cws16 s16 vss c={1.4f*cap_cpara}
cws17 s17 vss c={1.4f*cap_cpara}
cwa a vss c={0.9f*cap_cpara}
cwb b vss c={0.9f*cap_cpara}
cwkx0 kx0 vss c={0.5f*cap_cpara}
cwkx1 kx1 vss c={0.5f*cap_cpara}
cwkx2 kx2 vss c={0.5f*cap_cpara}
cwkx3 kx3 vss c={0.5f*cap_cpara}
cwkx4 kx4 vss c={0.5f*cap_cpara}
cwkx5 kx5 vss c={0.5f*cap_cpara}
cwkn5 kn5 vss c={27f*cap_cpara}
cwkp5 kp5 vss c={27f*cap_cpara}
cwkn4 kn4 vss c={27f*cap_cpara}
cwkp4 kp4 vss c={27f*cap_cpara}
cwkn3 kn3 vss c={21f*cap_cpara}
cwkp3 kp3 vss c={21f*cap_cpara}
cwkn2 kn2 vss c={16.5f*cap_cpara}
cwkp2 kp2 vss c={16.5f*cap_cpara}
cwkn1 kn1 vss c={11f*cap_cpara}
cwkp1 kp1 vss c={11f*cap_cpara}
cwkn0 kn0 vss c={19.6f*cap_cpara}
cwkp0 kp0 vss c={19.6f*cap_cpara}
.ends vupe_deskew
