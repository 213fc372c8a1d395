# alkwake-radar-lna

alkwake-radar-lna is a hard-macro low-noise amplifier in IHP SG13G2 for the receiver of an
ultra-wideband impulse-radar chip. It covers 6.0 to 8.5 GHz with at least 10 dB of S21 and a
noise figure of at most 5 dB. It runs from the 1.2 V rail that it shares with the digital
baseband, sleeps between radar frames with en low, and returns to full gain in a known time
after en rises.

The input stage is a cascoded common-source transistor with active shunt-shunt feedback
through a source follower, which sets a broadband match near 1/gm and partly cancels the
input transistor's channel noise. A cascode gain stage with series peaking and a source
follower into the mixer's 50-ohm input follow it. Two pins, g1 and g0, steer part of the
gain stage's current into vdd to lower the gain by 6, 12 or 18 dB. A bias block with
start-up, RC-filtered gate biases, a wake boost and power-down switches completes the
amplifier. The design is
described in doc/design.rst.

```
              +---------------------+      +-------------------+      +--------------+
 rf_in --C_in-+ x  input stage      | a    | gain stage        | b    | buffer       | rf_out
              |   M1, cascode M1C   +------+ M3, L_pk, M4      +------+ M5, C_out    +---+--- mixer
              |   follower M2       |      | in segments, twins|      | sink M6      |   |    50 ohm
              |   R_F, C_F to x     |      | load L_d2, R_L2   |      +--------------+  L_out
              |   load L_d1, R_L1   |      +---------+---------+
              +----------+----------+                |
                     L_in to vb1             g1, g0 -+ code decoder

   bias: reference with start-up, replicas, RC filters, wake boost and enable inverters
   (vb1, vb3, vbs, enh); decap across vdd and vss
   rf_in: pad with the kit's 2 kV ESD pair, then L_pad (0.7 nH) in series before C_in
```

rf_in is bonded to a pad with the kit's 2 kV ESD pair. A 0.7 nH inductor L_pad between the pad
and C_in absorbs their capacitance, and the test fixture carries the pad and the pair, so every
figure includes them.

The core (everything above but the inductors) is drawn by gdstk scripts in tools/layout/ from
the kit's PCells, each inductor port on the edge that faces its spiral. It measures 349.2 by
500.6 um (0.175 mm2) and is clean in the kit's DRC deck, in LVS and against its LEF, and in
tools/layout_rules.py, which `make layout` runs for two rules (Mx.e and LU.b) that the kit's
deck passes in places where their text forbids the layout. Every row
below is simulated on its capacitance-only extraction, and the layout script computes each RF
and return wire's resistance for the rows that add them.

![lna_core layout](doc/img/lna_core_layout.png)

## Results

The figures below are simulated on the capacitance-only extraction of the drawn lna_core, with
the inductor models and the test fixture of benches/fixture.sp (bond wire, paddle, pad with
the kit's ESD pair, and the kit's enable buffer extracted from its own layout), at the corners
of signoff/lna.limits.toml, unless the row says schematic. The core is simulated from its
joined netlist, Magic's extraction with identical fingers joined into one instance (the same
circuit). Every figure comes from the `signoff run signoff/lna.toml` of a clean-clone `.ci/run`
at commit f56c803. Mismatch rows use 20 fixed-seed samples at tt, with the kit's length draw
once an instance. The bias rows come from decks that hold the schematic blocks
alone. Rows that name no gain code hold code 11, full gain. `signoff run
signoff/lna_core.toml` passes DRC, LVS, extraction and the LEF check, with S21 of 12.65 dB
or more on the core alone and an area of 1.75e5 um2.

| Row | Figure | Limit | Worst | At | Bench | State |
|---|---|---|---|---|---|---|
| s21 | S21, least over 6.0 to 8.5 GHz | >= 10 dB | 12.65 dB | ss_hot | sp | met |
| nf | noise figure, greatest over the band | <= 5.0 dB | 4.71 dB | ss_hot | noise | met |
| s11 | S11, greatest over the band | <= -8 dB | -12.44 dB | ss_cold | sp | met |
| supply_gain | board-side supply to the mixer port (die vss), 1 MHz to 1 GHz | <= -15 dB | -31.5 dB | ss_hot | psr | met |
| wake | en from full power-down to within 1 dB of the settled tone | <= 200 ns | 127.1 ns | ss_cold | wake | met |
| pd_current | power-down current at 85 C | <= 2 uA | 0.93 uA | ff_cold, 1.32 V | pd | met |
| power | power at tt, enabled, no signal | <= 18 mW | 15.93 mW | tt | power | met |
| function_tt | transient gain of a -40 dBm tone at 7.25 GHz, tt | >= 10 dB | 16.66 dB | tt | wake | met |
| function | the same at every corner | >= 10 dB | 14.85 dB | ss_hot | wake | met |
| stability | Edwards-Sinsky mu, 1 to 30 GHz | >= 1 | 1.222 | ss_hot | sp | met |
| loop_margin | phase margin of the input loop, input open | >= 45 deg | 113.5 deg | ff_cold | loop | met |
| startup | reference after ramp or enable edge over nodeset point | 0.95 to 1.05 | 1.000 | every corner | startup | met |
| mismatch_s21 | S21 at 7.25 GHz, mean less 3 sigma | >= 10 dB | 15.00 dB | tt | sp | met |
| mismatch_power | power, mean plus 3 sigma | <= 18 mW | 17.10 mW | tt | power | met |
| model_s21 | model against transistors, S21 at 7.25 GHz | <= 1.0 dB | 0.08 dB | ff_cold | model | met |
| wake_tail (own row) | last 30 ns of the wake record against the .ac reference | <= 0.5 dB | 0.13 dB | ss_cold | wake | met |
| rewake_short (own row) | en low for 30 ns, then high, to within 1 dB | <= 200 ns | 128.2 ns | ss_cold | rewake_short | met |
| rewake_edge (own row) | en falls 40 ns into a wake-up and rises 20 ns later, to within 1 dB | <= 200 ns | 135.2 ns | ss_cold | rewake_edge | met |
| s11_pad (own row) | S11 with 50 fF more at the pad | <= -8 dB | -11.54 dB | ss_hot | sp | met |
| wired_s21 (own row) | S21 with each core port through its drawn wire's resistance | >= 10 dB | 11.92 dB | ss_hot | wired_sp | met |
| wired_s11 (own row) | S11 with the same wires | <= -8 dB | -12.14 dB | ss_cold | wired_sp | met |
| wired_nf (own row) | noise figure with the same wires | <= 5.0 dB | 4.84 dB | ss_hot | wired_noise | met |
| bias_headroom (own row) | least V_DS - V_DSsat of the saturated devices, schematic | >= 100 mV | 102.7 mV | ff_hot | bias | met |
| bias_iref (own row) | reference current, schematic | 40 to 60 uA | 46.2 uA | ss_cold | bias | met |
| m1_replica (own row) | M1's current over 19 times its replica's, less one, schematic | -5 to 5 % | 2.08 % | ss_hot | bias | met |
| sense_margin (own row) | phase margin of the vb1 sense loop, schematic | >= 45 deg | 60.8 deg | ff_cold | sense_loop | met |
| replica_offset (own row) | current error from the drawn ground offsets between replicas and devices, schematic | <= 1 % | 0.25 % | ss_cold | bias_offset | met |
| die_vdd_peak (own row) | die rail over the board-side ripple, 1 MHz to 1 GHz | <= 0 dB | 0.61 dB | ss_hot | psr | out of reach, three attempts recorded |
| iip3 (stretch) | two-tone IIP3 at 7.2 and 7.3 GHz | >= -10 dBm | -15.9 dBm | tt | iip3 | unmet, gates nothing |
| nf_stretch (stretch) | noise figure at tt | <= 4.0 dB | 3.85 dB | tt | noise | met |
| model_s21_min (own row) | the model's S21, least over the band | >= 10 dB | 12.66 dB | ss_hot | model | met |
| model_s11 (own row) | the model's S11, greatest over the band | <= -8 dB | -12.42 dB | ss_cold | model | met |
| model_nf (own row) | the model's noise figure, greatest over the band | <= 5.0 dB | 4.72 dB | ss_hot | model | met |
| model_s21_aim (stretch) | model against transistors, S21 over the band | <= 0.3 dB | 0.128 dB | ff_cold | model | met |
| model_nf_aim (stretch) | model against transistors, NF over the band | <= 0.3 dB | 0.020 dB | ss_hot | model | met |
| s11_aim (stretch) | S11, greatest over the band | <= -10 dB | -12.44 dB | ss_cold | sp | met |
| nf_aim (stretch) | noise figure, greatest over the band | <= 4.4 dB | 4.71 dB | ss_hot | noise | unmet, gates nothing |
| mismatch_s21_spread (stretch) | sigma of S21 at 7.25 GHz | <= 0.3 dB | 0.52 dB | tt | sp | unmet, gates nothing |
| mismatch_power_spread (stretch) | sigma over mean of the power | <= 0.015 | 0.027 | tt | power | unmet, gates nothing |
| gain_step (own row) | greatest distance of any gain step from 6 dB at 7.25 GHz | <= 1.0 dB | 0.60 dB | tt | steps | met |
| gain_step_band (own row) | the same over the band | <= 1.5 dB | 1.45 dB | ff_cold | steps | met |
| delay_change (own row) | largest group delay difference at 7.25 GHz between two codes | <= 10 ps | 34.9 ps | ss_cold | steps | unmet, three attempts recorded, in signoff/pending |
| s11_codes (own row) | S11, greatest over the band, at every code | <= -8 dB | -10.68 dB | ff_cold, code 00 | sp | met |
| stability_codes (own row) | Edwards-Sinsky mu, 1 to 30 GHz, at every code | >= 1 | 1.222 | ss_hot, code 11 | sp | met |
| nf_code10 (own row) | noise figure, greatest over the band, code 10 | <= 5.5 dB | 5.84 dB | ss_hot | noise | unmet, three attempts recorded, in signoff/pending |
| nf_code01 (own row) | noise figure, greatest over the band, code 01 | <= 7.5 dB | 8.96 dB | ss_hot | noise | unmet, three attempts recorded, in signoff/pending |
| nf_code00 (own row) | noise figure, greatest over the band, code 00 | <= 11.0 dB | 12.77 dB | ss_hot | noise | unmet, three attempts recorded, in signoff/pending |
| iip3_code00 (own row) | two-tone IIP3 at code 00 | >= -12 dBm | -11.0 dBm | tt | iip3 | met |
| iip3_code00_aim (stretch) | the same against the review's aim | >= -10 dBm | -11.0 dBm | tt | iip3 | unmet, gates nothing |
| power_codes (own row) | power at tt, enabled, no signal, at every code | <= 18 mW | 15.95 mW | tt, code 00 | power | met |
| power_code_change (own row) | greatest change of the enabled supply current from code 11 | <= 2 % | 0.16 % | tt | steps | met |
| pd_codes (own row) | power-down current at 85 C, g1 and g0 at either level | <= 2 uA | 0.94 uA | ff_cold, 1.32 V, code 10 | pd | met |
| code_change (own row) | code 11 to 00, then 00 to 10, to within 1 dB of each code's .ac amplitude | <= 50 ns | 5.4 ns | ss_cold | code_change | met |
| wake_code00 (own row) | en from full power-down with code 00 set, to within 1 dB | <= 200 ns | 111.0 ns | ss_cold | wake | met |
| gain_step_11_10_mismatch (own row) | step from code 11 to 10 at 7.25 GHz, mean less and plus 3 sigma | 5 to 7 dB | 5.15 dB | tt | steps | met |
| gain_step_10_01_mismatch (own row) | step from code 10 to 01, the same | 5 to 7 dB | 6.68 dB | tt | steps | met |
| gain_step_01_00_mismatch (own row) | step from code 01 to 00, the same | 5 to 7 dB | 5.13 dB | tt | steps | met |
| model_code00 (own row) | model against transistors, S21 at 7.25 GHz, code 00 | <= 1.0 dB | 0.63 dB | ff_cold | model | met |
| gain_step_aim (stretch) | greatest distance of any gain step from 6 dB at 7.25 GHz | <= 0.5 dB | 0.60 dB | tt | steps | unmet, gates nothing |
| core_area (own row, lna_core.toml) | area of the drawn core | <= 2.0e5 um2 | 1.75e5 um2 |  | lvs | met |

## Use

Two commands do all the set-up on a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, builds the gm/ID tables, the layout of lna_core and its joined netlist, and runs every bench at the typical corner on the extracted core (the main job) |
| `make test` | installs the Python packages and runs the tests of the measurement code, the model, the pulse trains, the plots, the sizing script and the netlist and mismatch tools |

`make typical` runs every bench even where one misses a row, then names the benches whose
`signoff sim` exited non-zero and exits non-zero itself. It does so today for psr, whose
die_vdd_peak row is out of reach, and for steps, whose delay_change row is open
(signoff/pending).

`make layout` builds build/gds/lna_core.gds, its LEF and the wire table build/gds/wires.inc
from the scripts in tools/layout/, generating the kit's PCells through KLayout on the first
run, then checks it with tools/layout_rules.py and fails on any violation. The wired benches
read the committed copy benches/wires.inc, which `make wires` renews
and `signoff run signoff/lna_core.toml` holds equal to the built one. `make signoff` runs the whole sign-off:
`signoff run signoff/lna.toml` over every corner, mismatch, the model and the planted faults
on the extracted core, then `signoff run signoff/lna_core.toml` for DRC, LVS, extraction, the
core's own S21 row and the planted layout fault. Outside CI, `make crossings` runs the
shortest benches once at the crossings of the supply, temperature and process ranges
(signoff/crossings/), `make pulse-trains` runs 10^4 radar frames a corner through the model,
`make plots` runs the datasheet's benches and draws its figures into doc/img/ with
tools/plots.py, and `make compression` gives the input 1 dB compression point at each gain
code at tt. Their results are in doc/design_notes.rst and doc/datasheet.rst.
`klayout -zz -r tools/layout/render.py` redraws doc/img/lna_core_layout.png from the built GDS.

`make joined` extracts lna_core with Magic (through `signoff extract signoff/lna_core.toml`)
and writes build/joined/lna_core.spice with tools/join_fingers.py, which joins each class of
identical fingers into one instance with m. signoff/lna.toml simulates that netlist, which
signoff holds to the schematic and to Magic's capacitance, and `-D netlist=PATH` runs a bench
on another. It is the same circuit as Magic's one device a finger in about a fifth of the
transient time (doc/design_notes.rst, Joined fingers). `python3 tools/mismatch_terms.py RUN
--spice-init DIR --out DIR` takes a finished run folder of the power bench and gives each
instance's share of the power's spread over mismatch.

The model (model/, doc/design.rst) runs as the command bench model:
`signoff sim signoff/lna.toml model --corner tt` fits it to the extracted core and prints its
S21, S11, NF and supply gain beside the transistors'. The datasheet is doc/datasheet.rst.

## Required tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, on PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 | every bench, with the kit's OSDI models |
| IHP SG13G2 under $PDK_ROOT/ihp-sg13g2 | device models and the sg13g2_buf_1 cell of the enable driver |
| python3 with numpy, pytest, matplotlib, gdstk, klayout | post-processing, sizing tables, layout scripts, the layout rule check and tests (requirements.txt) |
| KLayout 0.30 | the kit's PCells, generated one device at a time in batch mode, the kit's DRC deck, and the picture of the layout |
| Magic and netgen | extraction and LVS, both run by `signoff` |
| GNU make, patch | the Makefile, and the planted faults of the sign-off |

## Files

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block (doc/design.rst lists them) |
| benches/ | the ngspice decks, the fixture, the wire table wires.inc (generated by tools/layout/lna_core.py) and post.py, which turns each run's data into figures |
| measure/ | the measurement library used by post.py (envelope, settling, IIP3, compression, gain steps and group delay, loop gain, S-parameters, noise figure) |
| model/ | the Python model: its decks and bench, the nodal two-port network, and the pulse trains |
| tools/plots.py | the datasheet's figures, from the runs of `make plots` |
| tools/join_fingers.py | the joined netlist of lna_core from Magic's (`make joined`) |
| tools/layout_rules.py | rules Mx.e and LU.b on the built core, as their text reads (`make layout`) |
| tools/mismatch_terms.py | each MOS instance's term in the power's spread over mismatch |
| tools/gmid.py | the gm/ID, f_T, gamma and off-current tables of the kit's MOS devices |
| tools/layout/ | one gdstk script a block, lna_core.py that assembles the core, kit.py (PCells, taps, vias, fingered MOS) and render.py |
| signoff/ | lna.toml (benches, cells, faults), the locked lna.limits.toml, lna_core.toml (DRC, LVS, extraction, layout fault), crossings/, attempts/ (the recorded attempts at rows still missed) and pending |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet.rst, design.rst, design_review.rst, design_notes.rst, and img/ with the datasheet's plots and the picture of the layout |

Open rows and parts not built yet are listed in signoff/pending, which CI prints.
