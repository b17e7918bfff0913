.subckt lpf vctrl gnd

* VALUES
.param rlpf=6.4k
.param c1lpf=62p
.param c2lpf=3.9p
.param n1=12

* GEOMETRY AT TT
.param a1u={c1lpf/n1/1.5e-15}
.param a2u={c2lpf/1.5e-15}
.param lr={(rlpf-35)/129.2}

* FILTER
XR1 vctrl nz gnd rppd w=2u l={lr*1u}                                       ; w=2u as the bias cell's Vref/R resistor: Icp*R is a resistor ratio
XC1 nz gnd cap_cmim w={sqrt(a1u)*1u} l={sqrt(a1u)*1u} m={n1}               ; n1 units of about 5.2 pF (the kit's limit is 8 pF)
XC2 vctrl gnd cap_cmim w={sqrt(a2u)*1u} l={sqrt(a2u)*1u}                   ; one square, side 51 um

* ESTIMATED WIRE LOADS
Cw_nz nz gnd 10f ; estimated wire load, 50 um at 2 fF/10 um
.ends lpf
