# GOTSA

GOTSA sizes, draws and checks a low-noise charge-sensitive channel on IHP SG13G2: a three-stage charge-sensitive amplifier and a CR-RC shaper for an X-ray strip readout, built only from the thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos), rppd resistors and cap_cmim capacitors at 3.3 V and under 150 µW. The Python package `gotsa` writes one SPICE netlist per cell, draws every cell with klayout.db on the kit's SG13_dev PCells, runs its own layout checks, and hands the result to `signoff`.

GOTSA takes every device figure from gm/ID tables that it sweeps itself (tests/cases/gmid, one per device, corner and finger width of 2 or 10 µm), and predicts the channel's noise from them with its ENC model. `gotsa size` sizes the amplifier, its bias, its feedback network and the shaper from them. Two cells are drawn so far, `csa_input` (the input device M1 in its guard ring) and `csa_feedback` (Cf as a unit array in a ring of dummies, the feedback device Mf and its replica Mr). `csa_amp`, `csa_bias`, `shaper` and the top cell `csa` exist as netlists. Everything that is not built or not met yet is listed in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make` | makes .venv when it is missing, sizes the channel (`gotsa size`: cells/sizes.toml, the netlists in cells/ and build/predicted.json, with M1's current lowered until the supply bench stays within 145 µW at every power crossing), then writes the layouts in build/gds/ |
| `gotsa netlist` | writes the netlists in cells/ again from cells/sizes.toml alone |
| `gotsa loop` | prints the phase margin, crossing and poles of loop.py for the committed sizes, such as `--cdet 0.2p --corner tt` |
| `make swing` | runs the charge bench at the shaper's worst swing crossing (`gotsa crossing charge ss_low_bcs`), outside CI |
| `make crossings` | runs the supply bench at every power crossing at 3.3 V, each MOS process with both passives at bcs or at wcs and at −40, 27 and 85 °C (`gotsa crossings power`), prints each power and the worst, and fails when one reaches the specification's limit; outside CI |
| `make check` | runs every test, sweeps a subset of the gm/ID tables again and compares it with the committed ones, builds everything, runs `gotsa rules`, `signoff run signoff/csa.toml` and `gotsa agree`, and prints the time of each phase |
| `gotsa agree` | holds gm1, ENC, the phase margins and the noise groups of build/predicted.json against the last signoff run, ENC within 10%, the noise groups within 15%, gm1 and the margins within 30%; a miss passes only where a `gotsa:agree` row of signoff/pending lists it |
| `gotsa layout` | writes build/gds/CELL.gds for each cell (`--cell` for one) |
| `gotsa rules` | our own layout checks: the guard ring around M1 and latch-up rule LU.b |
| `make tables` | sweeps the gm/ID tables in tests/cases/gmid again (`gotsa tables`) |
| `make bench-tables` | sweeps the whole set into build/tables-bench and prints how long it took |
| `gotsa tables lookup` | prints every table column at one bias and the figures of a device of whole fingers, such as `--device sg13_hv_nmos --corner tt --l 1u --vds 1.6 --vsb 0 --id-per-um 8e-8 --fingers 20`; `--finger-width 2u` reads the tables of 2 µm fingers |
| `gotsa enc` | prints each ENC term and the Rf window, such as `--cdet 1p --tp 1u --ileak 100p --cf 200f --rf 50meg --temp 27`; without `--w`, `--l` and `--id` the optimiser picks M1; `--sized --corner tt` prints every term of the committed sizes, the bias lines' terms from a `.noise` of csa_bias |

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with numpy, scipy, sympy, pandas, pytest, klayout and psutil | the package and its tests; `.ci/run` installs them into .venv |
| the IHP SG13G2 kit under `$PDK_ROOT` | PCells, models and the DRC and LVS decks |
| ngspice 45, Magic, netgen and KLayout | simulation and the checks that `signoff` runs |
| `signoff` | the sign-off, required |

Only a last line of SIGNOFF PASS from `signoff run signoff/csa.toml` means the channel is signed off. SIGNOFF OPEN means every failing item is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| gotsa/ | the package |
| cells/ | sizes.toml, written by `gotsa size`, and one SPICE netlist per cell, written from it |
| benches/ | ngspice decks of the benches that signoff runs |
| signoff/ | csa.toml, the locked limits and the pending list |
| tests/ | pytest; tests/cases for inputs we write and the gm/ID tables, tests/fixtures for files from elsewhere, tests/faults for deliberate-bug patches |
| doc/ | design.rst and design_review.rst |
