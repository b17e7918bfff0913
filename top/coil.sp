.subckt coil p n ct

* HALVES
L_half_p p mid_p 0.35n           ; 0.7 nH differential; no mutual term, the halves add
R_half_p mid_p ct 1.759          ; w (L/2) / Q: Q of 10 at 8 GHz
L_half_n ct mid_n 0.35n
R_half_n mid_n n 1.759

* PORT CAPACITANCE
C_port_p p 0 30f                 ; estimated winding capacitance to substrate
C_port_n n 0 30f
.ends coil
