.subckt tspc_div2q vdd gnd clk rst q
* PRECHARGED LATCH
XM1 n1 n3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u    ; d input (d = n3)
XM2 a clk n1 vdd sg13_lv_pmos w=1.0u l=0.13u     ; clocked pull-up: a follows not(d) while clk is low
XM3 a n3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u     ; d input pull-down
* EVALUATE
XM4 n4 clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; precharge of b while clk is low
XMr4 b rst n4 vdd sg13_lv_pmos w=1.0u l=0.13u    ; reset: opens the precharge path
XM5 b a n5 gnd sg13_lv_nmos w=0.8u l=0.13u       ; evaluate: b falls if a is high
XM6 n5 clk gnd gnd sg13_lv_nmos w=0.8u l=0.13u   ; clocked foot
XMr5 b rst gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; reset: b low
* CLOCKED INVERTER
XM7 n3 b vdd vdd sg13_lv_pmos w=1.2u l=0.13u     ; n3 high when b is low
XM8 n3 clk n6 gnd sg13_lv_nmos w=0.8u l=0.13u    ; clocked pull-down
XM9 n6 b gnd gnd sg13_lv_nmos w=0.8u l=0.13u     ; n3 low when b is high and clk is high
* KEEPERS
XMk3p n3 q vdd vdd sg13_lv_pmos w=0.15u l=0.5u   ; keepers 10x weaker than the switches: slow clocks, hot
XMk3n n3 q gnd gnd sg13_lv_nmos w=0.15u l=0.5u   ; n3 keeper, pull-down while q is high
XMkbp b n3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u   ; b high keeper (n3 is low then)
XMkbn b n3 nkb gnd sg13_lv_nmos w=0.15u l=0.5u   ; b low keeper (n3 high) ...
XMkbc nkb clk gnd gnd sg13_lv_nmos w=0.15u l=0.5u ; ... only while clk is high
XMkan a b nka gnd sg13_lv_nmos w=0.15u l=0.5u    ; a low keeper (b high) ...
XMkac nka clk gnd gnd sg13_lv_nmos w=0.15u l=0.5u ; ... only while clk is high
* OUTPUT
XMqp q n3 vdd vdd sg13_lv_pmos w=1u l=0.13u      ; q = not(n3), no qb: tspc_div2 for ref/4 and the count stages, whose qb nobody takes
XMqn q n3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* ESTIMATED WIRE LOADS
Cw_n3 n3 gnd 1f  ; estimated wire load, 5 um at 2 fF/10 um
Cw_q q gnd 2f    ; estimated wire load, 10 um at 2 fF/10 um
.ends tspc_div2q
