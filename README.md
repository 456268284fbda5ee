# angcsa

angcsa is one readout channel for a silicon-strip detector chip in SKY130, built
as a hard analog macro. A charge-sensitive amplifier (CSA) integrates the
strip's charge on a 100 fF MIM capacitor, and a fully differential CR-RC²
shaper turns the step into a semi-Gaussian pulse that peaks 100 ns after the
hit. A 3-bit code on pins scales every shaping time constant, and a Python
procedure picks the code from a 10 fC pulse. The mid code is 3, where every
trim resistor has its nominal value. The channel runs from one 1.71 to
1.89 V supply and one 10 µA reference current, and is built for a 5 pF strip
with up to 1 nA of leakage.

The reset of the CSA is a gate-biased nfet stack (Mf) in triode, and the
shaper's pole-zero cancellation uses five copies of that same stack on the
same gate voltage (Mpz), so the cancellation holds at large charge and with
leakage.

```
             tp ──┤├ Cinj 50 fF
                      │
  in ──┬──────────────┤ csa_ota: folded cascode, pfet_01v8 pair, 2 x 450 uA
  5 pF ┴  dummy 5 pF ─┤ csa_feedback: Cf 100 fF || Mf, 8-segment nfet stack on VGF
                      │ csa_cmfb: difference pairs
                      ▼
         pz_network: Cpz = 5 Cf || 5 copies of the Mf stack on the same VGF
                      ▼
   OTA1 (R1 || C1) ──► ladder (R, MOS C) ──► OTA2 (Rin, R2 || C2) ──► outp, outn
                      ▲
       trim[2:0] ──► trim_res legs in R1, the ladder, Rin and R2

  ibias 10 uA ──► bias: branch currents, VCM = vdd/3, VGF from a replica of Mf
```

## Results

Every figure below comes from the CI's `signoff run signoff/angcsa.toml` on
the schematic netlists (no block is drawn yet), at the corners of the
specification: tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V, −20 °C, res and cap
high) and ff_hot (ff, 1.89 V, 85 °C, res and cap low).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| enc (e rms, 5 pF, 1 nA, trimmed code) | ≤ 750 | 434 | 376 | 542 | met, schematic |
| enc_stretch (e rms) | ≤ 550, stretch | 434 | 376 | 542 | met on the schematic, not yet extracted |
| peaking_time after trim (ns) | 95 to 105 | 99.9 (code 3) | 98.0 (code 0) | 98.9 (code 6) | met, schematic |
| charge_gain (mV/fC, mid code) | 12 to 18 | 14.44 | 14.06 | 14.44 | met, schematic |
| channel_peak (mV, 10 fC, mid code) | 120 to 180, tt | 144.4 | | | met, schematic |
| inl (% of full scale, 0.5 to 20 fC) | ≤ 1, tt | 0.013 | | | met, schematic |
| csa_pm (deg), cdet 0 / 10 pF | ≥ 60 | 66.6 / 88.5 | 63.8 / 87.7 | 70.9 / 89.8 | met, schematic |
| csa_cm_pm (deg) | ≥ 55 | 86.9 | 97.2 | 83.4 | met, schematic |
| shaper_pm (deg) | ≥ 60 | 78.7 | 79.4 | 77.4 | met, schematic |
| shaper_cm_pm (deg) | ≥ 55 | 64.7 | 64.8 | 62.2 | met, schematic |
| startup (µs after the ramp) | ≤ 500 | 115 | 90 | 170 | met, schematic |
| startup_latch (flag, own row) | 0 | 0 | 0 | 0 | met, schematic |
| tail (% of peak, 1 µs after 20 fC) | ≤ 1 | 0.33 | 0.03 | 0.62 | met, schematic |
| tail_mismatch (% of peak, 20 samples) | ≤ 1, tt | 0.63 worst | | | met, schematic |
| power (mW, idle) | ≤ 3, tt | 2.66 | | | met, schematic |
| 10 fC from tp, 0.2 V on Cinj (mV, pulse bench) | none | 143.9 | 162.2 | 123.3 | printed, no row, follows the MIM corner |
| CSA 10 to 90 % rise (ns, pulse bench) | target 25, no row | 23.4 | 20.3 | 27.6 | printed, ff_hot above target |
| model_agreement (%) | ≤ 3, tt | no bench | | | open, model not built |

The verdict of that run is `SIGNOFF OPEN`: every row above is met except
model_agreement, which stands in `signoff/pending` with the parts not built
yet (the CSA core layout, the model, the datasheet, the remaining planted
faults and the crossing runs). Both planted faults (`pz_copy_dropped` and
`shaper_start_up_removed`) were caught. The trim bench also reports the spread
before trim and the drift from a trim made at 27 °C:

| Trim, same run (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| peaking time at mid code 3 | 99.9 | 111.2 | 89.6 |
| code 0 / code 7 | 88.6 / 114.8 | 98.0 / 128.8 | 80.2 / 102.0 |
| chosen code, peaking time | 3, 99.9 | 0, 98.0 | 6, 98.9 |
| code of a 27 °C trim, peaking time at the corner | 3, 99.9 | 0, 98.0 | 7, 102.0 |

The noise bench splits the ENC by device group in the same run:

| ENC by group (e rms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| input pair | 251 | 211 | 317 |
| folding sinks with their degeneration | 190 | 141 | 271 |
| reset stacks and leakage shot noise | 154 | 152 | 158 |
| R1 | 120 | 109 | 135 |
| rest of the shaper | 189 | 173 | 216 |
| rest of the CSA and the bias | 125 | 108 | 174 |
| total | 434 | 376 | 542 |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | single supply |
| in | analog in | VCM | detector strip, DC-coupled, leakage up to 1 nA |
| tp | analog in | 0 to 0.4 V step | test charge through the 50 fF Cinj onto in (0.2 V gives 10 fC) |
| ibias | analog in | about 0.6 V | 10 µA reference sunk by the channel |
| trim0, trim1, trim2 | digital in | 0 or vdd | peaking-time code, static, trim2 is the MSB |
| outp, outn | analog out | VCM ± 150 mV | shaped pulse, positive hit gives outp > outn |

## Blocks

Each block is a hand-written SPICE subcircuit under `netlist/`, with the
reason for each size beside the device.

| Block | Contents |
|---|---|
| `reset_stack` | eight nfet_01v8 segments, w = 0.42 µm, l = 12 µm, shared by Mf and Mpz |
| `csa_ota` | folded cascode, pfet_01v8 pair with cascodes, degenerated nfet sinks |
| `csa_cmfb` | continuous-time difference-pair common-mode feedback |
| `csa_feedback` | Cf = 100 fF MIM in parallel with one reset stack |
| `csa_core` | drawn leaf: OTA, CMFB, both feedback networks and three loop probes of about 90 Ω |
| `csa` | parent: `csa_core`, 5 pF dummy MIM and Cinj, schematic |
| `pz_network` | Cpz = five Cf cells and a 17 fF centring MIM in parallel with five reset stacks |
| `shaper_ota` | Miller two-stage OTA with its own CMFB, start-up and anti-latch devices |
| `trim_res` | res_high_po with binary-weighted legs, switches and their inverters |
| `ladder` | one RC section of trim_res and pfet_01v8_lvt MOS capacitors |
| `shaper` | parent: PZ networks, OTA1 (τ1), ladder (τ2), OTA2 (τ3 and gain) |
| `bias` | reference mirrors, VCM divider, VGF replica with start-up |
| `angcsa` | top: bias, csa and shaper |

## Layout

The CSA core is drawn by `layout/csa_core.tcl`, a Magic script that places the
kit's device generators, and takes 257 × 317 µm. From the bottom up, the rows
hold the degeneration resistors with both sides interleaved and the replica
and bias units in the middle, two rows of folding sinks in common-centroid
groups around the replica sink, the nfet cascodes in ABBA order around their
replica, the small bias and common-mode feedback devices with the three loop
probes, the small pfets, five rows of top-source units with the two output
mirrors at mirrored places, two rows of pair cascodes and two rows of the
input pair. Each pair row holds 100 units a side in ABBA order, flipped
between rows, with two dummy fingers at each end and the well on the tail. The
two feedback networks sit at the top, mirrored about the centre line, each a
reset stack beside its Cf. Every net runs on Metal 2 along its row to a Metal 3
trunk on the left edge, where the ports are labelled. The Cf connections rise
on Metal 4 with vss lines between them. The same script also writes
`reset_stack` alone, whose copies load the CSA loop testbench.

`make layout` writes the GDS to `build/layout`, extracts it with
`signoff extract` and merges the parallel fingers of Magic's netlist into
multiplied devices (`layout/merge_parallel.py`), which the channel's benches
simulate. `signoff/csa_core.toml` runs DRC, LVS and extraction on the drawn
cells and judges the core's phase margin alone, and the planted layout fault
`pair_drains_crossed` must fail its LVS.

![CSA core layout](doc/csa_core_layout.png)

## Tools

The project needs these tools on the PATH: ngspice 45, Magic and netgen,
Python 3.11 with numpy, scipy and pytest (matplotlib for the plot), a Python
with the klayout module in `$PYTHON_EXE` for the layout picture, GNU make, the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges
every row of the specification. The last line of a `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`.

## Commands

Simulate a 10 fC hit through the whole channel at tt and write its plot to
`doc/pulse.png`:

    make pulse

Run the unit tests and the whole sign-off, and print the open rows (this is
what `.ci/run` calls):

    make test

Both commands install the Python packages they import first. `make layout`
builds the drawn core, `make op` prints the operating point at ss_cold, and
`make crossings` runs every bench at the crossings of process, supply,
temperature and passives outside CI. The trim and noise benches can also run
outside the sign-off on the kit's models, for example
`python3 benches/trim.py --local --corner ff_hot`.

![10 fC pulse at tt, schematic](doc/pulse.png)

## Documents

- `doc/design_review.rst`: faults found in the plan, their fixes and the run that covers each.
- `doc/design_notes.rst`: design failures met while building the channel, with cause and fix.
- `doc/operating_point.rst`: the recorded operating point at ss_cold.
- `doc/noise_working.rst`: the ENC formula worked from the operating point, against ngspice.
- `doc/crossings.rst`: every bench at the five crossings, and the trim that misses the window at four of them.
- `signoff/pending`: every figure and part that is not met or not built yet.
