* tspc_div2: true-single-phase-clock divide-by-2 of lv MOS, fumarole-clock.
* Ports in the order of the architecture's leaf-block table.
*   clk  CMOS clock (0 / vdd); q toggles on each rising edge of clk
*   rst  CMOS, active high: q low, qb high while held; the first rising clk edge after rst falls
*        sets q high
*   q qb complementary outputs (static inverters)
* Stages: (1) pmos-precharge latch a = not(d) while clk is low; (2) precharged stage b = not(a)
* evaluated while clk is high; (3) clocked inverter n3 = not(b) while clk is high. d is n3 itself,
* so n3 inverts at each rising edge. q = not(n3).
* Reset: mr5 pulls b low and mr4 opens b's precharge path (no static current while rst is high,
* clock running or not); b low turns m7 on, so n3 is driven high and q low.
* Dynamic nodes (a, b, n3) float for half a clock period; weak long keepers hold each one's
* floating state, so the cell divides down to DC-like clocks (62.5 MHz at 125 C included):
*   n3: a weak inverter from q back to n3;
*   b:  high held by a pmos gated by n3 (n3 is low while b floats high), low held by an nmos pair
*       gated by n3 and clk (on only while clk is high, so no fight with the precharge);
*   a:  low held by an nmos pair gated by b and clk (a floats low while clk is high and b high).
* Without them the cell failed at ff with 125 C at 62.5 MHz (doc/notes/fbdiv-tspc-leakage.md).
.subckt tspc_div2 vdd gnd clk rst q qb kq=1 kb=1
* stage 1
XM1 n1 n3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u    ; d input (d = n3)
XM2 a clk n1 vdd sg13_lv_pmos w=1.0u l=0.13u     ; clocked pull-up: a follows not(d) while clk is low
XM3 a n3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u     ; d input pull-down
* stage 2
XM4 n4 clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; precharge of b while clk is low
XMr4 b rst n4 vdd sg13_lv_pmos w=1.0u l=0.13u    ; reset: opens the precharge path
XM5 b a n5 gnd sg13_lv_nmos w=0.8u l=0.13u       ; evaluate: b falls if a is high
XM6 n5 clk gnd gnd sg13_lv_nmos w=0.8u l=0.13u   ; clocked foot
XMr5 b rst gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; reset: b low
* stage 3
XM7 n3 b vdd vdd sg13_lv_pmos w=1.2u l=0.13u     ; n3 high when b is low
XM8 n3 clk n6 gnd sg13_lv_nmos w=0.8u l=0.13u    ; clocked pull-down
XM9 n6 b gnd gnd sg13_lv_nmos w=0.8u l=0.13u     ; n3 low when b is high and clk is high
* keepers (weak: W/L = 0.15/0.5, about 10x weaker than the switching devices)
XMk3p n3 q vdd vdd sg13_lv_pmos w=0.15u l=0.5u   ; n3 keeper, pull-up while q is low
XMk3n n3 q gnd gnd sg13_lv_nmos w=0.15u l=0.5u   ; n3 keeper, pull-down while q is high
XMkbp b n3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u   ; b high keeper (n3 is low then)
XMkbn b n3 nkb gnd sg13_lv_nmos w=0.15u l=0.5u   ; b low keeper (n3 high) ...
XMkbc nkb clk gnd gnd sg13_lv_nmos w=0.15u l=0.5u ; ... only while clk is high
XMkan a b nka gnd sg13_lv_nmos w=0.15u l=0.5u    ; a low keeper (b high) ...
XMkac nka clk gnd gnd sg13_lv_nmos w=0.15u l=0.5u ; ... only while clk is high
* outputs
XMqp q n3 vdd vdd sg13_lv_pmos w={kq*1u} l=0.13u    ; q = not(n3); kq and kb size the outputs for their loads
XMqn q n3 gnd gnd sg13_lv_nmos w={kq*0.5u} l=0.13u
XMbp qb q vdd vdd sg13_lv_pmos w={kb*1u} l=0.13u    ; qb = not(q)
XMbn qb q gnd gnd sg13_lv_nmos w={kb*0.5u} l=0.13u
* estimated wire loads
Cw_n3 n3 gnd 1f  ; estimated wire load, 5 um at 2 fF/10 um
Cw_q q gnd 2f    ; estimated wire load, 10 um at 2 fF/10 um
Cw_qb qb gnd 2f  ; estimated wire load, 10 um at 2 fF/10 um
.ends tspc_div2
