.subckt fumarole vcc vdd gnd ref outp outn b0 b1 b2 b3 sel2 sel3 sel6 trim0 trim1 trim2
+ en_bias en_vco en_div en_div3 en_out en_cp en_vwin preset divrst lo hi fb fbh fbq clk_q vctrl
+ fbgate en_mon vctrl_mon

* SUPPLY AMMETERS
vbias_dd   vdd dd_bias   0
vbias_cc   vcc cc_bias   0
vpfd_dd    vdd dd_pfd    0
vcp_dd     vdd dd_cp     0
vvwin_dd   vdd dd_vwin   0
vvco_cc    vcc cc_vco    0
vvco_dd    vdd dd_vco    0
vdiv_cc    vcc cc_div    0
vdiv_dd    vdd dd_div    0
vdiv3_cc   vcc cc_div3   0
vdiv6_cc   vcc cc_div6   0
vout_cc    vcc cc_out    0
vret_dd    vdd dd_ret    0
vrefq_dd   vdd dd_refq   0
vmon_dd    vdd dd_mon    0

* BIAS
xbias dd_bias cc_bias gnd en_bias vbn_cml icp_ref iamp_ref vset vlo vhi vbn_div vbn_div6 itap bias

* LOOP
xpfd dd_pfd gnd ref fb en_cp up upb dn dnb pfd
xcp dd_cp gnd up upb dn dnb en_cp preset vset icp_ref iamp_ref trim0 trim1 trim2 vctrl cp
xlpf vctrl gnd lpf
xvwin dd_vwin gnd en_vwin vctrl vlo vhi lo hi vwin

* OSCILLATOR AND COIL
xvco cc_vco dd_vco gnd vctrl b0 b1 b2 b3 en_vco tankp tankn vcop vcon vbn_cml itap vco
xcoil tankp tankn cc_vco coil                                   ; centre tap at vcc

* FEEDBACK CHAIN
xfb cc_div dd_div gnd vcop vcon divrst_q en_div fbgate vbn_cml vbn_div d2p d2n fb fbh fbq fbdiv   ; /2 tap on d2

* OUTPUT PATH
* div3 is off in /2 mode, and the /6 divider is off unless /6 is selected, because a divider that
* runs unselected moves the edges of the selected output.
xg3 cc_div3 gnd en_div3 en_div3 sel2 vbn_cml vbn3 outbuf_sw m=4   ; m=4: base current of div3's ten tails
xdiv3 cc_div3 gnd vcop vcon en_div3 d3p d3n vbn3 div3
xg6 cc_div6 gnd en_div3 sel6 vbn_div6 vbn6 outbuf_sel            ; /6 tails on only with sel6
xrs6 cc_div6 gnd divrst_q rb6 vbn6 cml_rst                        ; its own shift, gated by vbn6 with it
xdiv6 cc_div6 gnd d3p d3n rb6 d6p d6n vbn6 cml_div2 nt=3 lt=7 wl=3 ll=20 lef=1   ; cml_div2 #5: a third of a unit in three ninth-unit slices; followers about 0.22 mA (tt)
xout cc_out gnd d2p d2n d3p d3n d6p d6n sel2 sel3 sel6 en_out outp outn vbn_cml outbuf

* RESET RELEASE AND REF/4
xret dd_ret gnd ref divrst divrst_q retime                       ; releases the dividers on a ref edge
xrq1 dd_refq gnd ref gnd refh tspc_div2q
xrq2 dd_refq gnd refh gnd clk_q tspc_div2q

* TEST POINT
xmon dd_mon gnd en_mon vctrl vctrl_mon vmon
.ends fumarole

.subckt vmon vdd gnd en vctrl pin
* Each switch is a pair in series whose middle node is pulled away from vctrl while en is low
* (mn to vdd, mp to gnd), so the device next to vctrl is held below threshold by its own source
* voltage and what reaches vctrl is mostly junction leakage. A plain transmission gate of minimum
* devices leaked 2 nA at ff, 125 C.
XR vctrl nr gnd rppd w=1u l=38.5u                    ; 10 kohm: keeps the pad and probe off the filter
XMip enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMin enb en gnd gnd sg13_lv_nmos w=0.15u l=0.13u
XMn1 nr en mn gnd sg13_lv_nmos w=0.15u l=0.13u       ; minimum: its junctions leak into vctrl
XMn2 mn en pin gnd sg13_lv_nmos w=0.15u l=0.13u
XMnu mn en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMp1 nr enb mp vdd sg13_lv_pmos w=0.15u l=0.13u      ; minimum: its junction in the vdd well leaks into vctrl (the pump's hold budget)
XMp2 mp enb pin vdd sg13_lv_pmos w=0.3u l=0.13u
XMpd mp enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u
.ends vmon
