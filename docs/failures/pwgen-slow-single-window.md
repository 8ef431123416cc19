# pwgen: at slow the NAND tree shrinks a single window's 118 ps pulse to 65 ps at out; the top codes' bit-0 cases stretch

Tried (2026-12-21, the scratch deck of note pwgen-wide-pmos-source.md, slow, code 15, the tree's nodes
saved; sizes NAND3 N 5u / P 2.5u, NAND2 N 2u (legs) / P 2.5u, inverters 2.5u / 5u, output NAND2 N 3.5u
(legs) / P 6u, splitter last stages 3u / 6u):

Seen: the window W3 (UI1's complement, held bit dob = 1) open for 118 ps at the selects (ep rising
6.045 ns, ln falling 6.163 ns): nw3 low 154 ps, gb high 126 ps, hb low 101 ps, out high 65 ps. The
stages that pull out up (gb rising through its PMOS, hb falling through its NMOS into the output NAND's
13u of gate, out rising through its PMOS) each take 65 to 76 ps, the others 32 to 48 ps. A long window
passes with its width (code 0: PW at out within 1.4 % of the selects' in every case), so the loss is
the stages' swing, not an offset. At code 15 the bit-0 cases, whose data edge ends such a window,
read 82 to 89 % against 77 to 81 % for bit 1, and slow's steps from code 13 up reach 4.8 %.

Also tried on that tree: the NAND3s 4u / 3.5u, NAND2 1.5u / 4u, inverters 4u / 4u, output NAND2 2.5u /
9u, and a similar set (NAND2 1.5u / 3.5u, inverters 3u / 4u, output 3u / 6u): bit 1 read 62 to 72 % and
bit 0 40 to 47 % at code 0 (the pull-ups now the faster side by 40 to 70 ps), so both were dropped.
The recorded tree's sizes (NAND3 3u / 3u, NAND2 1u / 3u, inverters 2u / 4u, output 2.5u / 4u) lost
the pulse at slow code 15 altogether (window 115 to 125 ps).

What is left: the loop's static error at slow (+8.7 % before this round) used to lengthen slow's delta
by about 21 ps, which kept slow's top windows near 135 to 150 ps; with the error at +0.4 % they are 120
to 125 ps, under what this tree passes (bench runs of that generator: note pwgen-margin-bench-runs.md). A tree of fewer stages whose select loads do not depend on the
data, or faster stages at the same select load, is the next step.
