* ============================================================================
* netlist_reference.spice   expected leaf cells, device for device
* ============================================================================
* The simulated SPICE prototypes of the eight small leaf cells. The xschem
* netlists must hold the same devices, nets, sizes and port order. cs_array
* is checked from its rule in the test instead of 257 listed lines.

.subckt level_shifter in out outb vddd vdda vss
XMli1 inb in vss vss sg13_lv_nmos w=0.5u l=0.13u
XMli2 inb in vddd vddd sg13_lv_pmos w=1u l=0.13u
XMn1 x in vss vss sg13_hv_nmos w=4u l=0.45u
XMn2 xb inb vss vss sg13_hv_nmos w=4u l=0.45u
XMp1 x xb vdda vdda sg13_hv_pmos w=0.3u l=0.5u
XMp2 xb x vdda vdda sg13_hv_pmos w=0.3u l=0.5u
XMo1 out x vss vss sg13_hv_nmos w=1u l=0.45u
XMo2 out x vdda vdda sg13_hv_pmos w=2u l=0.4u
XMo3 outb xb vss vss sg13_hv_nmos w=1u l=0.45u
XMo4 outb xb vdda vdda sg13_hv_pmos w=2u l=0.4u
.ends

.subckt clock_buffer in out vdda vss
XM1 mid in vss vss sg13_hv_nmos w=1u l=0.45u
XM2 mid in vdda vdda sg13_hv_pmos w=2u l=0.4u
XM3 out mid vss vss sg13_hv_nmos w=3u l=0.45u
XM4 out mid vdda vdda sg13_hv_pmos w=6u l=0.4u
.ends

.subckt retime_ff d clk clkb rstn q qb vdda vss
XMt2 d clkb m vdda sg13_hv_pmos w=0.5u l=0.4u
XMt1 d clk m vss sg13_hv_nmos w=0.5u l=0.45u
XMi2 mb m vdda vdda sg13_hv_pmos w=1u l=0.4u
XMi1 mb m vss vss sg13_hv_nmos w=0.5u l=0.45u
XMf1 fp mb vdda vdda sg13_hv_pmos w=0.3u l=0.4u
XMf2 m clk fp vdda sg13_hv_pmos w=0.3u l=0.4u
XMf3 m clkb fn vss sg13_hv_nmos w=0.3u l=0.45u
XMf4 fn mb vss vss sg13_hv_nmos w=0.3u l=0.45u
XMs1 q clkb s1 vss sg13_hv_nmos w=3u l=0.45u
XMs2 s1 mb vss vss sg13_hv_nmos w=3u l=0.45u
XMr1 qb clkb r1 vss sg13_hv_nmos w=3u l=0.45u
XMr2 r1 m vss vss sg13_hv_nmos w=3u l=0.45u
XMa2 q qb vdda vdda sg13_hv_pmos w=1.5u l=0.4u
XMa1 q qb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMb2 qb q vdda vdda sg13_hv_pmos w=1.5u l=0.4u
XMb1 qb q vss vss sg13_hv_nmos w=0.5u l=0.45u
XMk1 s1 mb q vdda sg13_hv_pmos w=0.15u l=1u
XMk2 r1 m qb vdda sg13_hv_pmos w=0.15u l=1u
XMk3 fp mb vss vss sg13_hv_nmos w=0.15u l=1u
XMk4 fn mb vdda vdda sg13_hv_pmos w=0.15u l=1u
XMrm mb rstn vdda vdda sg13_hv_pmos w=2u l=0.4u
XMrq qb rstn vdda vdda sg13_hv_pmos w=1u l=0.4u
.ends

.subckt vdb_unit a b vctrl vdda vss
XMn a vctrl b vss sg13_hv_nmos w=1u l=0.45u
XMp a vss b vdda sg13_hv_pmos w=0.15u l=1u
.ends

.subckt vdb in mid out en enb vdda vss
XMb2 in en mid vdda sg13_hv_pmos w=0.6u l=0.4u
XMb1 in enb mid vss sg13_hv_nmos w=0.6u l=0.45u
XMi2 out mid vdda vdda sg13_hv_pmos w=4u l=0.4u
XMi1 out mid vss vss sg13_hv_nmos w=2u l=0.45u
.ends

.subckt driver in out vdda vss wp=1u wn=1u lpmos=0.4u lnmos=0.45u wo=2u wr=0.5u ws=2u lslow=1u
XM2 a in vdda vdda sg13_hv_pmos w={wp} l={lpmos}
XM1 a in vss vss sg13_hv_nmos w={wn} l={lnmos}
XM4 out a vdda vdda sg13_hv_pmos w={wr} l=0.4u
XM3 out a vss vss sg13_hv_nmos w={wo} l=0.45u
XM6 ps a vdda vdda sg13_hv_pmos w={ws} l=0.4u
XM5 out fb ps vdda sg13_hv_pmos w={ws} l=0.4u
XM8 fb in vdda vdda sg13_hv_pmos w=0.3u l=0.4u
XM7 fb in vss vss sg13_hv_nmos w=0.15u l={lslow}
XM9 ps vss vdda vdda sg13_hv_pmos w=0.15u l=1u
.ends

.subckt switch_pair gp gn src outp outn vbp viso vdda units=1
XMbp xp vbp vdda vdda sg13_hv_pmos w=0.5u l=8u m={units}
XMsp xp gp src vdda sg13_hv_pmos w=0.3u l=0.4u m={units}
XMip outp viso xp vdda sg13_hv_pmos w=1u l=0.4u m={units}
XMbn xn vbp vdda vdda sg13_hv_pmos w=0.5u l=8u m={units}
XMsn xn gn src vdda sg13_hv_pmos w=0.3u l=0.4u m={units}
XMin outn viso xn vdda sg13_hv_pmos w=1u l=0.4u m={units}
.ends

.subckt bias_gen iref range rangeb vbp vcas viso vdda vss
XMm0 am vbp vdda vdda sg13_hv_pmos w=2u l=4u m=4
XMm1 am vbp vdda vdda sg13_hv_pmos w=2u l=4u m=4
XMc0 vbp vcas am vdda sg13_hv_pmos w=1u l=0.5u m=8
XMl0 al vbp vdda vdda sg13_hv_pmos w=2u l=4u m=4
XMl1 al vbp vdda vdda sg13_hv_pmos w=2u l=4u m=4
XMl2 al vbp vdda vdda sg13_hv_pmos w=2u l=4u m=4
XMl3 al vbp vdda vdda sg13_hv_pmos w=2u l=4u m=4
XMl4 al vbp vdda vdda sg13_hv_pmos w=2u l=4u m=4
XMl5 al vbp vdda vdda sg13_hv_pmos w=2u l=4u m=4
XMcl vbp casb al vdda sg13_hv_pmos w=1u l=0.5u m=24
XMg1 vcas rangeb casb vss sg13_hv_nmos w=1u l=0.45u
XMg2 vcas range casb vdda sg13_hv_pmos w=1u l=0.4u
XMg3 casb rangeb vdda vdda sg13_hv_pmos w=1u l=0.4u
XRin iref vbp vss rppd w=1e-6 l=2e-6 b=0 m=1
XMvi viso vbp vdda vdda sg13_hv_pmos w=2u l=4u m=1
XMvd viso viso vss vss sg13_hv_nmos w=10u l=0.5u
XMvs vcas viso vss vss sg13_hv_nmos w=10u l=0.5u
XMvp vcas vcas vdda vdda sg13_hv_pmos w=1.2u l=10u
XCbp vbp vdda cap_cmim w=20u l=20u
XCcs vcas vdda cap_cmim w=10u l=10u
XCis viso vss cap_cmim w=10u l=10u
.ends
