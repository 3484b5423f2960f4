* mystram_dec: 4-to-16 row decoder with wordline drivers (sg13_lv devices).
* Static NAND2 predecoders (two groups of four active-low lines, ra1:ra0 -> pa_nI,
* ra3:ra2 -> pb_nJ), one NOR3 (pa_nI, pb_nJ, wlen_n) per row, row = I + 4 J, and a
* two-stage inverting driver per wordline. Every WL is low while wlen is low.
* WL load: 16 st_cell x 2 AX gates (0.40/0.13 um) ~ 15 fF plus 8 fF of wire: ~23 fF.
* Works from 0.665 V to 1.32 V; the WL rise path is wlen -> wlen_n (fall) -> NOR3 (rise)
* -> wlb (fall) -> wl (rise).
.subckt mystram_dec ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ wl11 wl12 wl13 wl14 wl15 vdd vss
* address complements: each drives two NAND2 inputs (0.30 + 0.40 um each, 1.4 um of gate),
* minimum-ish
xa0p ra0n ra0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xa0n ra0n ra0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xa1p ra1n ra1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xa1n ra1n ra1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xa2p ra2n ra2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xa2n ra2n ra2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xa3p ra3n ra3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xa3n ra3n ra3 vss vss sg13_lv_nmos w=0.15u l=0.13u
* wlen_n: drives one input of all 16 NOR3s (16 x 0.75 um = 12 um of gate, ~15 fF);
* fan-out ~7.5 from 1.6 um; its fall (NMOS) starts every WL rise, so the NMOS is the wide one
xenp wlen_n wlen vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xenn wlen_n wlen vss vss sg13_lv_nmos w=1.00u l=0.13u
* NAND2 predecoders: each line drives 4 NOR3 inputs (3 um of gate). They settle a tick
* before wlen rises, so they are sized for area, not speed: 0.40 series NMOS, 0.30 PMOS
xpa0p1 pa_n0 ra0n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpa0p2 pa_n0 ra1n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpa0n1 pa_n0 ra0n pa0m vss sg13_lv_nmos w=0.40u l=0.13u
xpa0n2 pa0m ra1n vss vss sg13_lv_nmos w=0.40u l=0.13u
xpa1p1 pa_n1 ra0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpa1p2 pa_n1 ra1n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpa1n1 pa_n1 ra0 pa1m vss sg13_lv_nmos w=0.40u l=0.13u
xpa1n2 pa1m ra1n vss vss sg13_lv_nmos w=0.40u l=0.13u
xpa2p1 pa_n2 ra0n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpa2p2 pa_n2 ra1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpa2n1 pa_n2 ra0n pa2m vss sg13_lv_nmos w=0.40u l=0.13u
xpa2n2 pa2m ra1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xpa3p1 pa_n3 ra0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpa3p2 pa_n3 ra1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpa3n1 pa_n3 ra0 pa3m vss sg13_lv_nmos w=0.40u l=0.13u
xpa3n2 pa3m ra1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xpb0p1 pb_n0 ra2n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb0p2 pb_n0 ra3n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb0n1 pb_n0 ra2n pb0m vss sg13_lv_nmos w=0.40u l=0.13u
xpb0n2 pb0m ra3n vss vss sg13_lv_nmos w=0.40u l=0.13u
xpb1p1 pb_n1 ra2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb1p2 pb_n1 ra3n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb1n1 pb_n1 ra2 pb1m vss sg13_lv_nmos w=0.40u l=0.13u
xpb1n2 pb1m ra3n vss vss sg13_lv_nmos w=0.40u l=0.13u
xpb2p1 pb_n2 ra2n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb2p2 pb_n2 ra3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb2n1 pb_n2 ra2n pb2m vss sg13_lv_nmos w=0.40u l=0.13u
xpb2n2 pb2m ra3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xpb3p1 pb_n3 ra2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb3p2 pb_n3 ra3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb3n1 pb_n3 ra2 pb3m vss sg13_lv_nmos w=0.40u l=0.13u
xpb3n2 pb3m ra3 vss vss sg13_lv_nmos w=0.40u l=0.13u
* per row: NOR3 -> wx (high when selected and wlen high) -> wlb -> wl.
* NOR3: three series PMOS 0.60/0.13 (pa_n at vdd, wlen_n next to the output: it arrives
* last, the stack above it is already charged), NMOS 0.15 (pull-down of an off row is
* three in parallel). Drives the first inverter only (~1 fF).
* first driver inverter 0.30/0.30 (PMOS/NMOS widths): the falling wlb (NMOS) sets the WL rise;
* it drives the WL driver's 1.6 um of gate from 0.6 um, fan-out ~2.7.
* WL driver 1.20/0.40 (PMOS/NMOS widths, L 0.13): PMOS charges ~23 fF in ~0.1 ns at 1.2 V,
* ~1 ns at 0.665 V ss cold;
* the NMOS holds unselected rows low against bitline coupling and discharges the WL
* within a few hundred ps at 1.2 V at the end of the access.
* row 0: pa_n0, pb_n0
xw0p1 w0s1 pa_n0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw0p2 w0s2 pb_n0 w0s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw0p3 wx0 wlen_n w0s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw0n1 wx0 pa_n0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw0n2 wx0 pb_n0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw0n3 wx0 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd0p1 wlb0 wx0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd0n1 wlb0 wx0 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd0p2 wl0 wlb0 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd0n2 wl0 wlb0 vss vss sg13_lv_nmos w=0.40u l=0.13u
* row 1: pa_n1, pb_n0
xw1p1 w1s1 pa_n1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw1p2 w1s2 pb_n0 w1s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw1p3 wx1 wlen_n w1s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw1n1 wx1 pa_n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw1n2 wx1 pb_n0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw1n3 wx1 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd1p1 wlb1 wx1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd1n1 wlb1 wx1 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd1p2 wl1 wlb1 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd1n2 wl1 wlb1 vss vss sg13_lv_nmos w=0.40u l=0.13u
* row 2: pa_n2, pb_n0
xw2p1 w2s1 pa_n2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw2p2 w2s2 pb_n0 w2s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw2p3 wx2 wlen_n w2s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw2n1 wx2 pa_n2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw2n2 wx2 pb_n0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw2n3 wx2 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd2p1 wlb2 wx2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd2n1 wlb2 wx2 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd2p2 wl2 wlb2 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd2n2 wl2 wlb2 vss vss sg13_lv_nmos w=0.40u l=0.13u
* row 3: pa_n3, pb_n0
xw3p1 w3s1 pa_n3 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw3p2 w3s2 pb_n0 w3s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw3p3 wx3 wlen_n w3s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw3n1 wx3 pa_n3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw3n2 wx3 pb_n0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw3n3 wx3 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd3p1 wlb3 wx3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd3n1 wlb3 wx3 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd3p2 wl3 wlb3 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd3n2 wl3 wlb3 vss vss sg13_lv_nmos w=0.40u l=0.13u
* row 4: pa_n0, pb_n1
xw4p1 w4s1 pa_n0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw4p2 w4s2 pb_n1 w4s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw4p3 wx4 wlen_n w4s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw4n1 wx4 pa_n0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw4n2 wx4 pb_n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw4n3 wx4 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd4p1 wlb4 wx4 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd4n1 wlb4 wx4 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd4p2 wl4 wlb4 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd4n2 wl4 wlb4 vss vss sg13_lv_nmos w=0.40u l=0.13u
* row 5: pa_n1, pb_n1
xw5p1 w5s1 pa_n1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw5p2 w5s2 pb_n1 w5s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw5p3 wx5 wlen_n w5s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw5n1 wx5 pa_n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw5n2 wx5 pb_n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw5n3 wx5 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd5p1 wlb5 wx5 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd5n1 wlb5 wx5 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd5p2 wl5 wlb5 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd5n2 wl5 wlb5 vss vss sg13_lv_nmos w=0.40u l=0.13u
* row 6: pa_n2, pb_n1
xw6p1 w6s1 pa_n2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw6p2 w6s2 pb_n1 w6s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw6p3 wx6 wlen_n w6s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw6n1 wx6 pa_n2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw6n2 wx6 pb_n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw6n3 wx6 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd6p1 wlb6 wx6 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd6n1 wlb6 wx6 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd6p2 wl6 wlb6 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd6n2 wl6 wlb6 vss vss sg13_lv_nmos w=0.40u l=0.13u
* row 7: pa_n3, pb_n1
xw7p1 w7s1 pa_n3 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw7p2 w7s2 pb_n1 w7s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw7p3 wx7 wlen_n w7s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw7n1 wx7 pa_n3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw7n2 wx7 pb_n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw7n3 wx7 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd7p1 wlb7 wx7 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd7n1 wlb7 wx7 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd7p2 wl7 wlb7 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd7n2 wl7 wlb7 vss vss sg13_lv_nmos w=0.40u l=0.13u
* row 8: pa_n0, pb_n2
xw8p1 w8s1 pa_n0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw8p2 w8s2 pb_n2 w8s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw8p3 wx8 wlen_n w8s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw8n1 wx8 pa_n0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw8n2 wx8 pb_n2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw8n3 wx8 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd8p1 wlb8 wx8 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd8n1 wlb8 wx8 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd8p2 wl8 wlb8 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd8n2 wl8 wlb8 vss vss sg13_lv_nmos w=0.40u l=0.13u
* row 9: pa_n1, pb_n2
xw9p1 w9s1 pa_n1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw9p2 w9s2 pb_n2 w9s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw9p3 wx9 wlen_n w9s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw9n1 wx9 pa_n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw9n2 wx9 pb_n2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw9n3 wx9 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd9p1 wlb9 wx9 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd9n1 wlb9 wx9 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd9p2 wl9 wlb9 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd9n2 wl9 wlb9 vss vss sg13_lv_nmos w=0.40u l=0.13u
* row 10: pa_n2, pb_n2
xw10p1 w10s1 pa_n2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw10p2 w10s2 pb_n2 w10s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw10p3 wx10 wlen_n w10s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw10n1 wx10 pa_n2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw10n2 wx10 pb_n2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw10n3 wx10 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd10p1 wlb10 wx10 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd10n1 wlb10 wx10 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd10p2 wl10 wlb10 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd10n2 wl10 wlb10 vss vss sg13_lv_nmos w=0.40u l=0.13u
* row 11: pa_n3, pb_n2
xw11p1 w11s1 pa_n3 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw11p2 w11s2 pb_n2 w11s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw11p3 wx11 wlen_n w11s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw11n1 wx11 pa_n3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw11n2 wx11 pb_n2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw11n3 wx11 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd11p1 wlb11 wx11 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd11n1 wlb11 wx11 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd11p2 wl11 wlb11 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd11n2 wl11 wlb11 vss vss sg13_lv_nmos w=0.40u l=0.13u
* row 12: pa_n0, pb_n3
xw12p1 w12s1 pa_n0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw12p2 w12s2 pb_n3 w12s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw12p3 wx12 wlen_n w12s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw12n1 wx12 pa_n0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw12n2 wx12 pb_n3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw12n3 wx12 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd12p1 wlb12 wx12 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd12n1 wlb12 wx12 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd12p2 wl12 wlb12 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd12n2 wl12 wlb12 vss vss sg13_lv_nmos w=0.40u l=0.13u
* row 13: pa_n1, pb_n3
xw13p1 w13s1 pa_n1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw13p2 w13s2 pb_n3 w13s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw13p3 wx13 wlen_n w13s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw13n1 wx13 pa_n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw13n2 wx13 pb_n3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw13n3 wx13 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd13p1 wlb13 wx13 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd13n1 wlb13 wx13 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd13p2 wl13 wlb13 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd13n2 wl13 wlb13 vss vss sg13_lv_nmos w=0.40u l=0.13u
* row 14: pa_n2, pb_n3
xw14p1 w14s1 pa_n2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw14p2 w14s2 pb_n3 w14s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw14p3 wx14 wlen_n w14s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw14n1 wx14 pa_n2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw14n2 wx14 pb_n3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw14n3 wx14 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd14p1 wlb14 wx14 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd14n1 wlb14 wx14 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd14p2 wl14 wlb14 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd14n2 wl14 wlb14 vss vss sg13_lv_nmos w=0.40u l=0.13u
* row 15: pa_n3, pb_n3
xw15p1 w15s1 pa_n3 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xw15p2 w15s2 pb_n3 w15s1 vdd sg13_lv_pmos w=0.60u l=0.13u
xw15p3 wx15 wlen_n w15s2 vdd sg13_lv_pmos w=0.60u l=0.13u
xw15n1 wx15 pa_n3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw15n2 wx15 pb_n3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xw15n3 wx15 wlen_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xd15p1 wlb15 wx15 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xd15n1 wlb15 wx15 vss vss sg13_lv_nmos w=0.30u l=0.13u
xd15p2 wl15 wlb15 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xd15n2 wl15 wlb15 vss vss sg13_lv_nmos w=0.40u l=0.13u
.ends mystram_dec
