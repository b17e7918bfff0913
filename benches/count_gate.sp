* fumarole-clock: the count gate of top/fbdiv.sp, frozen for three fb cycles (design aid, not a signoff bench)
* Three copies of the feedback chain's CMOS tail run from one 500 MHz clock, each with the pfd on
* its fb: copy a with fbgate high, copy b with fbgate low from 13.5 to 25.5 ns, and copy c wired
* as the chain was before the gate (the first fb/4 stage clocked straight from fb). fbgate moves
* 0.33 ns after fb falls, as the logic moves it, so copy b loses the fb edges at 15.25, 19.25 and
* 23.25 ns. Every copy shares the time steps, so the edges compare without the time step's error.
* Run: make count-gate CORNER=tt TEMP=27 (writes build/count_gate_tt_27/; doc/dividers.md).

.include header.sp

vdd vdd 0 {vdd}
vc c500 0 pulse(0 {vdd} 1n 40p 40p 0.96n 2n)
vr rst 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
vref ref 0 pulse(0 {vdd} 3.2n 20p 20p 1.98n 4n)
vg gate 0 pwl(0 {vdd} 13.5n {vdd} 13.55n 0 25.5n 0 25.55n {vdd})

* GATE OPEN, GATE MOVED
xa vdd 0 c500 rst vdd fba fbha fbqa fbtail
xb vdd 0 c500 rst gate fbb fbhb fbqb fbtail
xpa vdd 0 ref fba vdd upa upba dna dnba pfd
xpb vdd 0 ref fbb vdd upb upbb dnb dnbb pfd

* NO GATE
xc1 vdd 0 c500 rst fbnc fbc tspc_div2 kq=2 kb=4
xc2 vdd 0 fbc rst fbhc fbhbc tspc_div2
xc3 vdd 0 fbhc rst fbqc fbqbc tspc_div2
xpc vdd 0 ref fbc vdd upc upbc dnc dnbc pfd

.options trtol=20
.control
save fba fbb fbc fbha fbhb fbqa fbqb gate
tran 2p 36n 0 2p

* fb's rising edges: b against a in attoseconds, from the two voltages at a's crossing over its
* slope, because a time that meas returns carries only about 10 fs of resolution here; c against a
* in femtoseconds
let fbab = v(fba) - v(fbb)
let fbrate = deriv(v(fba))
let k = 1
let bmax = 0
while k <= 9
  meas tran ta when v(fba)=0.6 rise=$&k
  meas tran tc when v(fbc)=0.6 rise=$&k
  meas tran dv find fbab at=$&ta
  meas tran rate find fbrate at=$&ta
  let db = dv/rate*1e18
  let dc = (tc - ta)*1e15
  echo "fb edge $&k: a $&ta s, b - a $&db as, c - a $&dc fs"
  if abs(db) > bmax
    let bmax = abs(db)
  end
  let k = k + 1
end
echo "fb_gated_shift_max_as = $&bmax"

* The count modulo 4 as the logic reads it (fbq xor fbh, fbh) in the middle of fb's low half
let n = 0
while n < 9
  let ts = (2.2 + 4*n)*1e-9
  meas tran ha find v(fbha) at=$&ts
  meas tran qa find v(fbqa) at=$&ts
  meas tran hb find v(fbhb) at=$&ts
  meas tran qb find v(fbqb) at=$&ts
  let sa = 2*abs((qa gt 0.6) - (ha gt 0.6)) + (ha gt 0.6)
  let sb = 2*abs((qb gt 0.6) - (hb gt 0.6)) + (hb gt 0.6)
  echo "t $&ts s: fb count modulo 4, a $&sa, b $&sb"
  let n = n + 1
end
.endc
.end
