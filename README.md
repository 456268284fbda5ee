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
shaper's pole-zero cancellation uses eight copies of that same stack on the
same gate voltage (Mpz), so the cancellation holds at large charge and with
leakage.

```
             tp ──┤├ Cinj 50 fF
                      │
  in ──┬──────────────┤ csa_ota: folded cascode, pfet_01v8 pair, 2 x 450 uA
  5 pF ┴  dummy 5 pF ─┤ csa_feedback: Cf 100 fF || Mf, 8-segment nfet stack on VGF
                      │ csa_cmfb: difference pairs
                      ▼
         pz_network: Cpz = 8.42 Cf || 8 copies of the Mf stack on the same VGF
                      ▼
   OTA1 (R1 || MOS C1) ──► ladder (R, MOS C) ──► OTA2 (Rin, R2) ──► R3, MOS C3 ──► outp, outn
                      ▲
       trim[2:0] ──► trim_res legs in R1, the ladder, Rin, R2 and R3

  ibias 10 uA ──► bias: branch currents, VCM = vdd/3, VGF from a replica of Mf
```

## Results

Every figure below comes from one `signoff run signoff/angcsa.toml` of the
committed sources, the run that the CI's `make test` makes. The CSA core, the
pole-zero networks and the trim resistor leaves are the extracted layout
(Magic, capacitance only, the core's parallel fingers merged), and the shaper
amplifiers, the ladder and the bias are the schematic. The corners are those of the
specification: tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V, −20 °C, res and cap
high) and ff_hot (ff, 1.89 V, 85 °C, res and cap low).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| enc (e rms, 5 pF, 1 nA, trimmed code) | ≤ 750 | 435 | 367 | 548 | met |
| enc_stretch (e rms) | ≤ 550, stretch | 435 | 367 | 548 | met |
| enc_working (formula over ngspice, own row) | 0.5 to 2 | 0.91 | 0.93 | 0.90 | met |
| peaking_time after trim (ns) | 95 to 105 | 99.7 (code 2) | 100.4 (code 1) | 101.5 (code 4) | met |
| charge_gain (mV/fC, mid code) | 12 to 18 | 15.36 | 16.75 | 13.68 | met |
| channel_peak (mV, 10 fC, mid code) | 120 to 180, tt | 153.6 | | | met |
| inl (% of full scale, 0.5 to 20 fC) | ≤ 1, tt | 0.09 | | | met |
| csa_pm (deg), cdet 0 / 10 pF, loop broken inside the channel | ≥ 60 | 92.3 / 97.3 | 93.0 / 98.2 | 91.4 / 96.8 | met |
| csa_cm_pm (deg) | ≥ 55 | 88.7 | 97.1 | 85.0 | met |
| shaper_pm (deg) | ≥ 60 | 71.8 | 75.7 | 69.7 | met |
| shaper_cm_pm (deg) | ≥ 55 | 59.5 | 61.0 | 57.6 | met |
| startup (µs after the ramp) | ≤ 500 | 234 | 205 | 263 | met |
| startup_latch (flag, own row) | 0 | 0 | 0 | 0 | met |
| tail (% of peak, 1 µs after 20 fC, worst of codes 0, 3, 7) | ≤ 1 | 0.08 | 0.72 | 0.63 | met |
| tail_mismatch (% of peak, 20 samples) | ≤ 1, tt | 0.71 worst | | | met |
| power (mW, idle) | ≤ 3, tt | 2.66 | | | met |
| supply_rejection (e per mV of supply ripple, worst of 100 kHz, 1 and 10 MHz, own row) | ≤ 20 | 14.1 | 90.6 | 35.5 | open, out of reach |
| 10 fC from tp, 0.2 V on Cinj (mV, pulse bench) | none | 153.2 | 193.6 | 116.8 | printed, no row, follows the MIM corner |
| CSA 10 to 90 % rise (ns, pulse bench) | target 25, no row | 46.5 | 39.8 | 54.9 | printed, above target at every corner |
| model_agreement (%, model's 10 fC peak against the transistors) | ≤ 3, tt | 0.35 | 0.56 | 0.61 | met |
| trim_monotonic (%, least step of the time constants between codes, model bench, own row) | ≥ 1 | 3.72 | 3.71 | 3.71 | met |
| trim_step (%, largest step of τ1, τ2 or τ3 between codes, model bench, own row) | ≤ 6 | 5.78 | 6.05 | 5.56 | open, missed at ss_cold |

The drawn leaves have their own configurations, whose one row each judges the
block alone in the same CI run:

| Configuration | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `csa_core.toml` | core_pm (deg), 0 / 10 pF, drawn pole-zero networks as load | ≥ 60 | 81.8 / 93.2 | 80.0 / 92.7 | 84.2 / 94.3 |
| `pz_network.toml` | pz_cratio (Cpz over Cf with Cf's extracted fringe) | 8.37 to 8.45 | 8.418 | 8.427 | 8.410 |
| `trim_res_200k.toml` | res_step (%, largest resistance step between codes) | ≤ 6 | 4.95 | 4.92 | 4.88 |
| `trim_res_80k.toml` | res_step (%) | ≤ 6 | 4.92 | 4.84 | 4.89 |
| `trim_res_54k.toml` | res_step (%) | ≤ 6 | 4.94 | 4.91 | 4.88 |
| `trim_res_40k.toml` | res_step (%) | ≤ 6 | 4.93 | 4.92 | 4.85 |

These figures come from `.ci/run` on a fresh clone of commit 6774d77, which
passed: the channel's configuration ended `SIGNOFF OPEN` (every failing item
is on the pending list), and the core, the pole-zero network and every trim
leaf ended `SIGNOFF PASS` with DRC, LVS, extraction, their row and, where
they have one, their planted fault. The circuit faults `pz_copy_dropped` and `trim_msb_leg_short`
were caught by the tail and trim_monotonic rows. The third circuit fault,
`shaper_start_up_removed`, was not caught and stands in `signoff/pending` as a
listed miss, beside the trim miss at the passive crossings, the supply row, the
trim step at ss_cold and the 6 pF tail edge (see the datasheet's open items).

The trim bench also reports the spread before trim and the drift from a trim
made at 27 °C:

| Trim, same run (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| peaking time at mid code 3 | 102.8 | 107.5 | 98.3 |
| code 0 / code 7 | 93.1 / 116.1 | 97.0 / 121.7 | 89.4 / 110.3 |
| chosen code, peaking time | 2, 99.7 | 1, 100.4 | 4, 101.5 |
| code of a 27 °C trim, peaking time at the corner | 2, 99.7 | 0, 97.0 | 6, 107.4 |

The noise bench splits the ENC by device group in the same run:

| ENC by group (e rms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| input pair | 272 | 224 | 339 |
| folding sinks with their degeneration | 209 | 152 | 295 |
| reset stacks and leakage shot noise | 151 | 149 | 157 |
| R1 | 73 | 62 | 88 |
| rest of the shaper | 166 | 151 | 189 |
| rest of the CSA and the bias | 127 | 110 | 174 |
| total | 435 | 367 | 548 |

The tail depends on how well the strip matches the 5 pF dummy on the CSA's
other input (see the design notes). With the drawn blocks and no mismatch, the
worst of codes 0, 3 and 7 stays under 1 % at the three corners for strips of
4 pF up to about 5.6 pF, set by ff_hot (`signoff sim signoff/angcsa.toml tail
--at cstrip=4p,5p,6p --samples 0`). A 6 pF strip reads 1.2 % at ff_hot, which
stands in `signoff/pending`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | single supply |
| in | analog in | VCM | detector strip, DC-coupled, leakage up to 1 nA |
| tp | analog in | 0 to 0.4 V step | test charge through the 50 fF Cinj onto in (0.2 V gives 10 fC) |
| ibias | analog in | about 0.6 V | 10 µA reference sunk by the channel |
| trim0, trim1, trim2 | digital in | 0 or vdd | peaking-time code, static, trim2 is the MSB |
| outp, outn | analog out | VCM ± 150 mV | shaped pulse, positive hit gives outp > outn; each output sits behind R3 (10 kΩ at mid code) on the 3.4 pF of τ3, so any load capacitance adds to τ3 (the benches load each output with 200 fF) and the load must draw no DC current |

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
| `pz_network` | drawn leaf: Cpz = eight Cf cells and a 4.53 µm centring MIM in parallel with eight reset stacks |
| `shaper_ota` | Miller two-stage OTA with its own CMFB, start-up and anti-latch devices |
| `trim_res_200k`, `trim_res_80k`, `trim_res_54k`, `trim_res_40k` | drawn leaves: a chain of identical res_high_po units with binary legs of 4, 2 and 1 units, their switches and inverters |
| `ladder` | one RC section of four 80k trim resistors and pfet_01v8_lvt MOS capacitors |
| `shaper` | parent: PZ networks, OTA1 (τ1 on a series pair of MOS capacitors), ladder (τ2), OTA2 (gain), R3 and a MOS capacitor (τ3) |
| `bias` | reference mirrors, VCM divider, VGF replica with start-up |
| `angcsa` | top: bias, csa and shaper |

## Layout

Every drawn cell is a short Magic script under `layout/` that places the
kit's device generators. `make layout` builds the GDS, extracts it and draws
the pictures, and each drawn leaf has its own configuration under `signoff/`
with DRC, LVS, extraction and one row on the block alone. The document
Layout (`doc/layout.rst`) describes each cell's floorplan and matching.

![CSA core layout](doc/csa_core_layout.png)

## Behavioural model

`model/angcsa.va` is a Verilog-A model of the channel, compiled by OpenVAF
(`make model`) and loaded by ngspice through the sign-off's `[spice] osdi`.
The model bench fits every parameter from block runs at the same corner and
compares the model's 10 fC peak with the transistors'. It carries the CSA's
charge gain and rise, Mf's saturating current and τf, the output swing
limit, the loop error once the falling CSA output nears its floor, the
pole-zero network, the three shaping poles with their code steps
and the amplifier poles that no code scales, en and in, and the output
common mode and load. `doc/model.rst` gives its equations, its fit and its
limits, and `make model-records` makes the ENC, gain and peaking time against
strip capacitance and the pile-up against rate that the datasheet shows.

The channel has no clocked logic. The trim pins are static and their
inverters are transistors inside the trim resistor leaves, so there is no logic bench and
no OpenROAD flow.

## Tools

The project needs these tools on the PATH: ngspice 45, OpenVAF, Magic and netgen,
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

On this 8-core machine `.ci/run` took 46 min (2785 s) on a fresh clone with an
empty HOME, over the 30 minutes that it should. The model bench and its fault
at three corners, the noise and trim benches and the startup fault set that
time. On a 2-core machine it may come
near the CI limit of 120 minutes.

Both commands install the Python packages they import first. `make model`
compiles the behavioural model, `make layout` builds the drawn cells, `make op` prints the operating point at ss_cold, and
`make crossings` runs every bench at the crossings of process, supply,
temperature and passives outside CI. The trim and noise benches can also run
outside the sign-off on the kit's models, for example
`python3 benches/trim.py --local --corner ff_hot`.

The transistor records for the datasheet run outside CI on the extracted CSA
core: `make pulse-corners` (10 fC at the three corners), `make two-pulse`
(pile-up and clipping), `make load-sweep` (output load) and `make
strip-sweep` (strip capacitance for the tail), `make enc-strips` (ENC by
noise group at 2, 5 and 10 pF) and `make oxide-gain` (charge gain with the
oxide spread on the MOS capacitors). Each prints its table, and
`doc/transistor_records.rst` holds the results. `make trim-sweep` records the
peaking time of every code (`doc/trim_record.rst`) and `make model-records`
the model's records (`doc/model.rst`, `doc/datasheet.rst`).

![10 fC pulse at tt, mid code, from `make pulse` on the extracted CSA core and the schematic shaper](doc/pulse.png)

## Trim procedure

The trim procedure picks the code that brings one channel's peaking time
closest to 100 ns from a 10 fC pulse. You run it as one command for one
channel at one corner:

    signoff sim signoff/angcsa.toml trim --corner tt

`doc/trim_procedure.rst` gives its steps, its log, its figures and its exit
codes.

## Documents

- `doc/datasheet.rst`: the datasheet, with every figure's run and the open items.
- `doc/layout.rst`: the floorplan and matching of every drawn cell.
- `doc/model.rst`: the behavioural model, its fit and its agreement with the transistors.
- `doc/trim_procedure.rst`: the trim command, its steps, log, figures and exit codes.
- `doc/trim_record.rst`: peaking time against code, the trim at each corner and the drift of a 27 °C trim.
- `doc/design_review.rst`: faults found in the plan, their fixes and the run that covers each.
- `doc/design_notes.rst`: design failures met while building the channel, with cause and fix.
- `doc/operating_point.rst`: the recorded operating point at ss_cold.
- `doc/noise_working.rst`: the ENC formula worked from the operating point, against ngspice.
- `doc/crossings.rst`: every bench at the five crossings, and the trim that misses the window at three of them.
- `doc/transistor_records.rst`: pulse at the three corners, two-pulse clipping, output load and strip capacitance, on the extracted CSA core.
- `signoff/pending`: every figure and part that is not met or not built yet.
