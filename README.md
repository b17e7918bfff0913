# fumarole-clock

fumarole-clock is an integer-N LC clock synthesizer IP on IHP SG13G2 for the ADC of a radar
receiver. It multiplies a 245–255 MHz reference by 32 to 7.84–8.16 GHz with an npn13G2 LC
oscillator (4-bit cap_cmim bank, MOS varactor), a tri-state PFD, a current-steering charge pump
with a replica amplifier and a passive second-order filter, and gives the ADC one half, one third
(a 50% HBT CML divide-by-3) or one sixth of that rate through one CML output buffer. HBT and CML
circuits run from 2.5 V, CMOS from 1.2 V. In this first issue every analog block is a
first-cut transistor cell and the whole loop locks at the typical corner; the logic, the fitted
model, the corners of the loop, the drawn divide-by-3 and the flow come in the next issues
(signoff/pending lists each).

## Block diagram

```
ref ─┬─► tspc_div2 ► tspc_div2 ─► clk_q (ref/4) ──────────────► logic (next issue)
     ├─► retime (releases the dividers' reset on a reference edge)
     ▼
    pfd ─up/dn─► cp (+ replica amp) ─► lpf (R, C1, C2) ─vctrl─┬─► vco ◄─► coil (pi model, Q 10)
     ▲                                                         └─► vwin (0.29 / 0.91 V) ─► lo, hi
     │                                        vco buffer ─► 7.84–8.16 GHz
     │                             ┌──────────────┴───────────────┐
     │                      cml_div2 #1 (/2) ────┐             div3 (50 %) ─┬─► cml_div2 #5 (/6)
     │                             ▼             │                          │        │
     │                      cml_div2 #2, #3, #4  └──────► outbuf: 3:1 CML select ◄───┘
     │                             ▼                       and driver ─► outp/outn (150 fF per side)
     └── fb (250 MHz) ◄─ tspc_div2 ◄─ cml2cmos
                          fb ─► tspc_div2 ► tspc_div2 ─► fbh, fbq (fb/2, fb/4: the count's bits)
bias: beta multiplier + HBT Vbe/ΔVbe reference ─► vbn_cml (replica swing), icp_ref = Vref/R,
      vset, vlo, vhi
```

Cells (one subcircuit a file, every size with its reason): `cells/`. Levels the benches include:
`top/coil.sp` (the coil's pi model), `top/fbdiv.sp` (the feedback chain), `top/fumarole.sp` (the
analog core; the logic will wrap it). The contract between cells (levels, the CML unit, bias
currents): `doc/interfaces.md`.

## Results

RESULTS_TABLE

## Commands on a fresh machine

```
make loop CORNER=tt     # the whole transistor loop at tt: lock, power (by block) and spur
make check              # the test command that .ci/run calls: pytest, the pending list, signoff run
```

`signoff` (the project's sign-off command, on this machine's PATH; `signoff help`) is a tool the
project needs: `make check` ends with `signoff run signoff/fumarole.toml`, whose last line is the
verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands on the
pending list, signoff/pending, which CI prints. The other make targets: `make bench BLOCK=vco
CORNER=ss [MISMATCH=1]` runs one bench; `make corners` runs every bench at every corner;
`make loop-behavioural SWAP=0..3` runs the behavioural loop and its swaps (a design aid);
`make model`, `make noise`, `make layout` and `make datasheet` stop with a message naming the
pending rows, since those parts are not built yet.

## Run time (design review R7)

RUNTIME

## What was run and what was not

RUNNOTES
