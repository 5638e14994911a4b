# fagusdelta

fagusdelta is a first-order switched-capacitor delta-sigma modulator for the always-on
sensor channel of an imaging chip, in SKY130. It runs from a 0.8 V to 0.9 V supply over
0 °C to 70 °C, takes a ratiometric input with full scale ±VDD/2 about mid-supply, and
hands its bitstream and clock to a sinc² decimator in the 1.8 V logic domain. A speed pin
selects one amplifier leg at a 20 kHz clock (78.125 Hz band) or sixteen legs at 320 kHz
(1.25 kHz band).

The integrator is a correlated-double-sampling (CDS) integrator around an inverter
amplifier in weak inversion. The amplifier has no tail current, so its gain follows
supply, corner and temperature. CH stores the amplifier's own input error in p1 and sits
in series with its input in p2, so the error cancels and the integrator leaks as 1/A²
rather than 1/A. The switches at the Vinv nodes are driven by a boosted clock made from
vdd inside the integrator, and the comparator decides on the fall of p2 and holds the
bit as charge until the DAC has used it. The blocks in the vdd domain are built at
transistor level, and the integrator core (its amplifier, switches, boosters and MIM
array) is drawn by one gdstk script, `layout/integrator.py`; every whole-circuit run
simulates its extracted netlist. The behavioural model and the decimator are not built
yet.

```
           vdd domain (0.8 V to 0.9 V)                                  vdd_logic domain (1.8 V)
 vin ─R─► integrator ──out──► comparator ──bit──┬──► level_shifter ──bit_logic──► decimator ──► data[14:0]
          │  ▲   ▲  (inverter_amp, CS CF CT CH)  │                                   ▲  (sinc², OSR 128)  valid
          │  │   └──dac◄── dac ◄─────────────────┘                                   │
          │  └──vinv◄── vinv_ref                                                     │
 clk ─R─► clock_gen ──p1 p2 (and early, inverted copies)──► integrator, comparator   │
          └─────────────────────────────────────────────► level_shifter ──clk_logic─┘
 speed ─► inverter_amp, vinv_ref (legs 2 to 16)                rst_n ─► decimator
```

## Results

The table below is the specification table of the sign-off run of these sources
(`.ci/run` on a clean clone, `signoff run signoff/fagusdelta.toml`, 2026-12-22). Every
figure comes from the schematic netlists with estimated wire loads; nothing is extracted
yet. The worst value over the corners (typical, slow_cold, fast_hot) is given with where
it occurred. Rows marked *not built* stand in `signoff/pending` with the parts they wait
for.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Amplifier DC gain, one leg | ≥ 26 dB | 29.70 dB | fast_hot | met |
| Amplifier DC gain, sixteen legs | ≥ 26 dB | 29.07 dB | fast_hot | met |
| Integrator loop phase margin, one leg | ≥ 60° | 97.2° | slow_cold | met |
| Integrator loop phase margin, sixteen legs | ≥ 60° | 74.5° | fast_hot | met |
| Vinv loop phase margin | ≥ 60° | 91.4° | slow_cold | met |
| Integrator step error, 20 kHz | ≤ 1 % | 0.51 % | fast_hot | met |
| Integrator step error, 320 kHz | ≤ 1 % | 0.36 % | slow_cold | met |
| Vinv start-up, 20 kHz | ≤ 20 cycles | 1 cycle | every corner | met |
| Vinv start-up, 320 kHz | ≤ 20 cycles | 2 cycles | every corner | met |
| Ones-density error at 0.25 FS, 20 kHz | ≤ 0.02 | 0.0039 | typical | met |
| Ones-density error at 0.25 FS, 320 kHz | ≤ 0.02 | 0.0039 | fast_hot | met |
| Ones-density error at 0.25 FS, 20 kHz, 8 mismatch samples | ≤ 0.02 | 0.0039 | typical | met |
| Ones-density error at five inputs, 320 kHz (typical) | ≤ 0.02 | 0.0055 | dc_input -0.8 | met |
| Ones-density error at five inputs, 20 kHz (agreement bench) | ≤ 0.02 | 0.0094 | fast_hot, dc_input -0.8 | met |
| Power, 20 kHz | ≤ 2 µW | 0.45 µW | typical | met |
| Power, 320 kHz | ≤ 20 µW | 5.29 µW | typical | met |
| Model against transistors, SNDR rows (model) | | — | — | not built |
| Decimator bench, reset test and flow rows | | — | — | not built |

Every whole-circuit run also passed its decision check: no bit disagreed with the
integrator output by more than 5 mV, and none changed before the DAC had used it. The
planted fault (leg 1 of the amplifier without its pull-up) was caught by the amplifier
gain row. The short benches were also run once at the crossings outside CI
(`make crossings`); what they missed, chiefly an integrator offset of 27 mV at fs, 0.8 V,
70 °C in slow mode, stands in `signoff/pending`.

## Use

Two commands serve on a fresh machine with the tools of the `chip` image (ngspice 45,
the sky130A kit under `$PDK_ROOT`, and `signoff`):

| Command | What it does |
|---|---|
| `make signoff` | The main job: every bench at every corner, mismatch samples and planted faults, judged by `signoff run signoff/fagusdelta.toml`. |
| `make test` | The project's own tests (pytest): the bench measurements against signals with known answers, and the layout script. `.ci/run` calls it. |

Both install the pinned Python packages of `requirements.txt` first (`make deps`), and
`make signoff` draws the integrator core first (`make layout`, which writes
`build/gds/integrator.gds`) and signs it off alone (`signoff/integrator.toml`: DRC in
KLayout and Magic, LVS, extraction and the step error on the extracted core) before the
whole modulator.
`make sim BENCH=amp CORNER=slow_cold` runs one bench at one corner while designing.
Outside CI, `make crossings` runs the short benches at the skewed and mixed corners, and
`make stepcheck` compares a whole-circuit run at the sign-off time step with one four
times finer.

The project needs `signoff`, the sign-off command installed on the machine. It runs the
benches at the typical, slow_cold and fast_hot corners, holds every figure to the
specification's limits, and ends in one verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`, which
`.ci/run` prints.

## Layout of the project

| Folder | Content |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, and `modulator.spice` above them |
| `benches/` | ngspice benches, their measurement code (`measure.py`) and the device tables (`gmid/`) |
| `layout/` | The gdstk script of the integrator core and the script of its plot |
| `signoff/` | The sign-off configurations (modulator, drawn integrator core), the locked limits and the pending list |
| `tests/` | Tests of the measurement code; planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design notes and plots |
