.subckt fbdiv vcc vdd gnd inp inn rst en vbn_cml d2p d2n fb fbh fbq
* CML HALVERS
xd1 vcc gnd inp inn rst d2p d2n vbn_cml cml_div2 k=1 lef=0.5   ; 8 GHz in: unit followers (next stage and outbuf)
xd2 vcc gnd d2p d2n rst q2p q2n vbn_cml cml_div2 k=1 lef=2     ; 4 GHz in: followers at about 0.23 mA (tt)
xd3 vcc gnd q2p q2n rst q3p q3n vbn_cml cml_div2 k=1 lef=2     ; 2 GHz in
xd4 vcc gnd q3p q3n rst q4p q4n vbn_cml cml_div2 k=1 lef=2     ; 1 GHz in, 500 MHz out
* CMOS
xc vcc vdd gnd q4p q4n en c500 cml2cmos                         ; 500 MHz CMOS
xt1 vdd gnd c500 rst fbn fb tspc_div2 kq=2 kb=4                      ; fb: 250 MHz from the strong qb, a sharp edge into the pfd
xt2 vdd gnd fb rst fbh fbhb tspc_div2                           ; fbh: fb/2
xt3 vdd gnd fbh rst fbq fbqb tspc_div2                          ; fbq: fb/4
.ends fbdiv
