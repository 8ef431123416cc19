* vupe_txmux: 2:1 CMOS serialiser on the 1 GHz half-rate clock
* Function: q = d0 while ck is high, d1 while ck is low; qb = not q. In each clock cycle the even bit d0
*   goes out first (ck high) and the odd bit d1 of the same cycle follows (ck low).
* Operation (the 8:1 serialiser launches d0/d1 together shortly after ck rises, so both are stable
*   around ck's falling edge):
*   - both bits are captured at ck's falling edge by latches transparent while ck is high (xd0a, xd1a);
*   - d0: xd0b, transparent while ck is low, holds it through the next ck-high phase, while it is
*     selected; its output changes only while ck is low (d1 selected);
*   - d1: xd1b (transparent while ck is low) then xd1c (transparent while ck is high) hold it through
*     the ck-low phase after that, so it leaves one UI after d0 of the same cycle; xd1c's output
*     changes only while ck is high (d0 selected). Without xd1b/xd1c the odd bit would leave one UI
*     before the even bit of its cycle (the lane then saw every pair swapped).
*   - the mux: transmission gates selected by ck/ckb from inverted copies of the two held bits into mq
*     (and from true copies into mqb), then output inverters: every q edge is timed by a clock edge.
* Topology: each latch is a static C2MOS latch: a clocked inverter (devices 1/2: data PMOS/NMOS on the
*   rails, clock PMOS/NMOS next to the output node x) driving an inverter (3) and a weak clocked
*   feedback inverter (4/5) that holds x while the latch is opaque.
*   xpz*/xnz*: inverters making the complements the mux selects; xnq*/xpq*, xnb*/xpb*: the two
*   transmission-gate muxes into mq and mqb; xnoq/xpoq, xnob/xpob: output inverters for q and qb.
* Wiring: cw* are estimated wire loads, written as the kit's parasitic-capacitance model is (a
*   capacitor times the corner's cap_cpara), since signoff's cell reader does not take the kit's
*   cparasitic subcircuit inside a cell. Floorplan (no layout exists): the five latches, the two
*   complement inverters, the two muxes and the output inverters in one row about 35 um long, ck and
*   ckb along it. Lengths at the kit's OpenROAD platform's Metal2 figure (setRC.tcl, 0.169 fF/um):
*   each latch's x 0.5 fF (3 um) and y 0.9 fF (5 um, to the next latch), b0_y and c1_y 1.7 fF
*   (10 um: the complement inverter and a mux), b0_z, c1_z, mq, mqb 0.9 fF (5 um), ck and ckb 6 fF
*   each (the clock lines along the row to the 20 clocked latch gates and 8 mux gates, about
*   35 um). q and qb outside the cell are the level above's (vupe_tx: 5 fF each).
* Sizes (schematic with the kit's junction areas and the wiring above, no extraction):
*   latch clocked inverters P 1u / N 0.6u L 0.13u: each drives one inverter of the same size
*     through its two-device stack, a fan-out of about 2, a few gate delays against a 500 ps phase
*     even at slow; P/N 1.7 for roughly equal rise and fall (not measured by itself).
*   feedback inverters 0.3u / 0.3u: 0.3 (P) and 0.5 (N) of the clocked inverter's widths, stacked
*     alike, so the clocked inverter overwrites x without a fight; they hold x through a 500 ps phase.
*   mux gates N 1u / P 1.5u: each drives the output inverter (2u/3u) plus the other gate's
*     junctions.
*   output inverters N 2u / P 3u: q and qb each drive the pulse-width generator's data inputs (two
*     latch inputs of 0.75u/0.5u each) and vupe_tx's 5 fF wire; the two paths are built alike.
* Run (scratch ngspice deck of this netlist, 2026-12-20, corners as signoff's headers): d0/d1 the
*   first 80 bits of PRBS7 in pairs, each through a kit sg13g2_buf_1, changing 100 ps after the
*   clock source rises; ck and ckb from a 1 GHz pulse through kit cells (ck two inv_2, ckb an
*   inv_2 and a buf_2); q and qb each on 5 fF and two 0.75u/0.5u inverter inputs; 40 clock cycles.
*   q carried d0 then d1 of every cycle, 78 of 78 bits compared, qb = not q at every sample, at
*   tt, slow and fast. Clock edge (vdd/2) to q (vdd/2): tt 148..174 ps, slow 211..247 ps, fast
*   105..123 ps, over both edges and both bits. q and qb do not cross together: qb's crossing
*   minus q's is -58..+4 ps at tt (q falling -58..-8, rising -40..+4), -81..+3 ps at slow,
*   -40..+3 ps at fast, data-dependent; the pulse-width generator retimes both on its own clock
*   taps. Supply current 68 uA tt, 64 uA slow, 72 uA fast. The lane bench (which includes this
*   block) ran on this netlist before its wiring was added, not since.
* Ports: d0 d1 (data in, full-swing CMOS), ck ckb (1 GHz half-rate clock and complement), q qb (out),
*   vdd vss
.subckt vupe_txmux d0 d1 ck ckb q qb vdd vss
* xd0a: d0, transparent while ck is high (captures at ck falling)
xp01 a0_t1 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xp02 a0_x ckb a0_t1 vdd sg13_lv_pmos w=1u l=0.13u
xn02 a0_x ck a0_t2 vss sg13_lv_nmos w=0.6u l=0.13u
xn01 a0_t2 d0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xp03 a0_y a0_x vdd vdd sg13_lv_pmos w=1u l=0.13u
xn03 a0_y a0_x vss vss sg13_lv_nmos w=0.6u l=0.13u
xp04 a0_t3 a0_y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp05 a0_x ck a0_t3 vdd sg13_lv_pmos w=0.3u l=0.13u
xn05 a0_x ckb a0_t4 vss sg13_lv_nmos w=0.3u l=0.13u
xn04 a0_t4 a0_y vss vss sg13_lv_nmos w=0.3u l=0.13u
* xd0b: a0_y, transparent while ck is low (holds d0 through the next ck-high phase)
xp11 b0_t1 a0_y vdd vdd sg13_lv_pmos w=1u l=0.13u
xp12 b0_x ck b0_t1 vdd sg13_lv_pmos w=1u l=0.13u
xn12 b0_x ckb b0_t2 vss sg13_lv_nmos w=0.6u l=0.13u
xn11 b0_t2 a0_y vss vss sg13_lv_nmos w=0.6u l=0.13u
xp13 b0_y b0_x vdd vdd sg13_lv_pmos w=1u l=0.13u
xn13 b0_y b0_x vss vss sg13_lv_nmos w=0.6u l=0.13u
xp14 b0_t3 b0_y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp15 b0_x ckb b0_t3 vdd sg13_lv_pmos w=0.3u l=0.13u
xn15 b0_x ck b0_t4 vss sg13_lv_nmos w=0.3u l=0.13u
xn14 b0_t4 b0_y vss vss sg13_lv_nmos w=0.3u l=0.13u
* xd1a: d1, transparent while ck is high (captures at ck falling, with d0)
xp21 a1_t1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xp22 a1_x ckb a1_t1 vdd sg13_lv_pmos w=1u l=0.13u
xn22 a1_x ck a1_t2 vss sg13_lv_nmos w=0.6u l=0.13u
xn21 a1_t2 d1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xp23 a1_y a1_x vdd vdd sg13_lv_pmos w=1u l=0.13u
xn23 a1_y a1_x vss vss sg13_lv_nmos w=0.6u l=0.13u
xp24 a1_t3 a1_y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp25 a1_x ck a1_t3 vdd sg13_lv_pmos w=0.3u l=0.13u
xn25 a1_x ckb a1_t4 vss sg13_lv_nmos w=0.3u l=0.13u
xn24 a1_t4 a1_y vss vss sg13_lv_nmos w=0.3u l=0.13u
* xd1b: a1_y, transparent while ck is low
xp31 b1_t1 a1_y vdd vdd sg13_lv_pmos w=1u l=0.13u
xp32 b1_x ck b1_t1 vdd sg13_lv_pmos w=1u l=0.13u
xn32 b1_x ckb b1_t2 vss sg13_lv_nmos w=0.6u l=0.13u
xn31 b1_t2 a1_y vss vss sg13_lv_nmos w=0.6u l=0.13u
xp33 b1_y b1_x vdd vdd sg13_lv_pmos w=1u l=0.13u
xn33 b1_y b1_x vss vss sg13_lv_nmos w=0.6u l=0.13u
xp34 b1_t3 b1_y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp35 b1_x ckb b1_t3 vdd sg13_lv_pmos w=0.3u l=0.13u
xn35 b1_x ck b1_t4 vss sg13_lv_nmos w=0.3u l=0.13u
xn34 b1_t4 b1_y vss vss sg13_lv_nmos w=0.3u l=0.13u
* xd1c: b1_y, transparent while ck is high (holds d1 through the ck-low phase after d0 left)
xp41 c1_t1 b1_y vdd vdd sg13_lv_pmos w=1u l=0.13u
xp42 c1_x ckb c1_t1 vdd sg13_lv_pmos w=1u l=0.13u
xn42 c1_x ck c1_t2 vss sg13_lv_nmos w=0.6u l=0.13u
xn41 c1_t2 b1_y vss vss sg13_lv_nmos w=0.6u l=0.13u
xp43 c1_y c1_x vdd vdd sg13_lv_pmos w=1u l=0.13u
xn43 c1_y c1_x vss vss sg13_lv_nmos w=0.6u l=0.13u
xp44 c1_t3 c1_y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp45 c1_x ck c1_t3 vdd sg13_lv_pmos w=0.3u l=0.13u
xn45 c1_x ckb c1_t4 vss sg13_lv_nmos w=0.3u l=0.13u
xn44 c1_t4 c1_y vss vss sg13_lv_nmos w=0.3u l=0.13u
* complements of the held bits
xpz1 b0_z b0_y vdd vdd sg13_lv_pmos w=1u l=0.13u
xnz1 b0_z b0_y vss vss sg13_lv_nmos w=0.6u l=0.13u
xpz2 c1_z c1_y vdd vdd sg13_lv_pmos w=1u l=0.13u
xnz2 c1_z c1_y vss vss sg13_lv_nmos w=0.6u l=0.13u
* mux into mq (inverted data: q = not mq) and into mqb (true data)
xnq1 mq ck b0_z vss sg13_lv_nmos w=1u l=0.13u
xpq1 mq ckb b0_z vdd sg13_lv_pmos w=1.5u l=0.13u
xnq2 mq ckb c1_z vss sg13_lv_nmos w=1u l=0.13u
xpq2 mq ck c1_z vdd sg13_lv_pmos w=1.5u l=0.13u
xnb1 mqb ck b0_y vss sg13_lv_nmos w=1u l=0.13u
xpb1 mqb ckb b0_y vdd sg13_lv_pmos w=1.5u l=0.13u
xnb2 mqb ckb c1_y vss sg13_lv_nmos w=1u l=0.13u
xpb2 mqb ck c1_y vdd sg13_lv_pmos w=1.5u l=0.13u
* output inverters
xnoq q mq vss vss sg13_lv_nmos w=2u l=0.13u
xpoq q mq vdd vdd sg13_lv_pmos w=3u l=0.13u
xnob qb mqb vss vss sg13_lv_nmos w=2u l=0.13u
xpob qb mqb vdd vdd sg13_lv_pmos w=3u l=0.13u
* estimated wiring (floorplan in the header): the kit's cparasitic equation (c * cap_cpara) as plain
* capacitors, since signoff's cell reader does not take the cparasitic subcircuit inside a cell
cwa0x a0_x vss c={0.5f*cap_cpara}
cwb0x b0_x vss c={0.5f*cap_cpara}
cwa1x a1_x vss c={0.5f*cap_cpara}
cwb1x b1_x vss c={0.5f*cap_cpara}
cwc1x c1_x vss c={0.5f*cap_cpara}
cwa0y a0_y vss c={0.9f*cap_cpara}
cwa1y a1_y vss c={0.9f*cap_cpara}
cwb1y b1_y vss c={0.9f*cap_cpara}
cwb0y b0_y vss c={1.7f*cap_cpara}
cwc1y c1_y vss c={1.7f*cap_cpara}
cwb0z b0_z vss c={0.9f*cap_cpara}
cwc1z c1_z vss c={0.9f*cap_cpara}
cwmq mq vss c={0.9f*cap_cpara}
cwmqb mqb vss c={0.9f*cap_cpara}
cwck ck vss c={6f*cap_cpara}
cwckb ckb vss c={6f*cap_cpara}
.ends vupe_txmux
