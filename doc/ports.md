# newtxpll: block ports and conventions

Every leaf block is one file `circuits/<cell>.sp` holding one `.subckt <cell>` with the ports
below, in this order. `circuits/pll.sp` joins the leaves and holds no devices of its own.

## Supplies and levels
- `vdd` 1.2 V CMOS supply (±5%), `vcc` 2.5 V HBT supply (±5%), `vss` ground. Supply ports come
  last, in the order `vdd vcc vss` (only those a block uses).
- sg13_lv devices are meant to stay within 1.32 V between any two terminals. The VCO's varactors
  exceed it at the high supplies (slow transistors at −40 °C, fast at 125 °C), and the divider and
  retimer as signoff/pending lists. On vcc use npn13G2, sg13_hv or AC coupling through cap_cmim.
- Control inputs (`band0..2`, `cp0..2`, `sel32`, `loop_open`, `hold`, `en`) are 1.2 V CMOS,
  static during a run except `hold`, which a loop run releases once. `band0` and `cp0` are the
  least significant bits.
- Bias currents: every `ib_*` port and `icp_ref` is a DC current that `bias` sources INTO the
  block's pin; the block sinks it to vss through its own diode-connected reference device (an
  npn13G2 with emitter degeneration, or an sg13_lv_nmos). Pin voltage at most 1.0 V in an HBT
  block and at most 0.75 V in a CMOS block, at every corner.

| bias output | nominal | into |
|---|---|---|
| ib_vco | 200 µA | vco (its tail mirror) |
| ib_cml1, ib_cml2 | 100 µA each | div23_cml cells 1 and 2 |
| ib_c2c | 50 µA | cml2cmos |
| ib_m2c | 50 µA | cmos2cml |
| ib_ob | 100 µA | outbuf |
| ib_cp | 20 µA | cp (replica buffer) |
| icp_ref | 20 µA at typical, (VBE + k·ΔVBE)/R_ref in rppd | cp (pump reference) |

## Cells
| cell | ports |
|---|---|
| bias | en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vdd vcc vss |
| refbuf | ref_in ref vdd vss |
| pfd | ref fb hold up upb dn dnb vdd vss (hold = 1 keeps both flip-flops in reset) |
| cp | up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vdd vss (loop_open = 1 ties vctrl to the vdd/2 ladder tap; the sources keep running into the replica branch) |
| pfdcp | ref fb hold up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vdd vss (the drawn cell joining pfd and cp; up, upb, dn, dnb are ports for probing) |
| lf | vctrl vss |
| vco | vctrl band0 band1 band2 ib_vco tank_p tank_n vdd vcc vss |
| coil | tank_p tank_n ct vss (ct is the centre tap, tied to vcc in pll.sp) |
| div23_cml | clk_p clk_n modin_p modin_n p_p p_n out_p out_n modout_p modout_n ib vcc vss |
| cml2cmos | in_p in_n out ib vdd vcc vss |
| cmos2cml | mod_in sel32 mod_p mod_n p_p p_n ib vdd vcc vss (mod_in is cell 3's mb, low asserting) |
| div23_tspc | clk modin p_n out modout ext vdd vss (cells 3, 4, 5: p_n is the program input, active low, so cells 3-4 take sel32 directly; ext = 0 takes the cell out of the chain, forcing its modout high) |
| div23_tspc_fast | clk modin p_n out modout mb vdd vss (cell 3 alone: as div23_tspc with no ext, and mb, its modulus stage's inverted output, straight to cmos2cml's mod_in) |
| retime | d clk fb vdd vss |
| div4 | clk q_i q_q vdd vss |
| outbuf | in_p in_n out_p out_n ib vcc vss |
| pll (no cell) | ref_in out_p out_n band0 band1 band2 cp0 cp1 cp2 sel32 loop_open hold en vdd vcc vss |

## Signals
- `ref_in`: the external 500 MHz reference (≥ 0.3 Vpp sine or CMOS square), through a real
  source impedance (50 Ω) in the bench. `ref`, `fb`, `up`, `dn` and the TSPC divider nets are
  CMOS 0/vdd.
- Sign: pump UP raises `vctrl`, and a higher `vctrl` raises the VCO frequency (Kvco > 0). The PFD
  raises `up` when `ref` leads `fb`.
- Pump DAC: Icp = 135 µA · (12 + code)/16, code = cp2·4 + cp1·2 + cp0 (0.75× to 1.19×). The
  default code is 2 for both ratios (localparams in rtl/pll_ctrl.sv).
- Divider: cells 1–2 (div23_cml) take the tank through their input emitter followers (cell 1) and
  cell 1's output (cell 2). `cml2cmos` turns cell 2's output (4.03 GHz) into CMOS for cell 3, its
  duty held at one half by a resistor from its output back to its coupled node. `cmos2cml` turns
  cell 3's `mb` (div23_tspc_fast's inverted modulus output, low asserting) into CML for cell 2's
  `modin`, and sel32 into the static CML p levels of cells 1–2 (p = 1 for /31). Cells 3–5 are
  TSPC: cell 3 is div23_tspc_fast, cells 4–5 div23_tspc. /31: cells 1–4 all divide by 3 and
  cell 5 is off; /32: cells 1–5 all divide by 2. `retime` reclocks the chain's output with the
  4 GHz CMOS clock and drives `fb`.
- `outbuf` drives the serializer's clock input, a bench-only load (`benches/serdes_load.sp`): an
  npn13G2 differential pair with 40 fF of wire a side.

## In every block file
- Each device's size has its reason in a short comment beside it.
- Every MOS has explicit junction areas and perimeters (`as ad ps pd`), computed with the kit's
  pre-layout diffusion lengths: 0.34 µm at an end, 0.38 µm shared between fingers.
- Every net carries an estimated wire load, `xw<n> net vss cparasitic c=<C>` (or to the nearest
  rail), with the assumed length in a comment (≈ 0.1 fF/µm for a narrow Metal2 wire).
- No ideal source, switch, delay or amplifier; resistors are rppd, rsil or rhigh, capacitors
  cap_cmim.
