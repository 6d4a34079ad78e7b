# lean-bias

lean-bias sizes RF bias on IHP SG13G2 by hand analysis written as code. It is proved on one
block, rx_mixer: a 2.4 GHz double-balanced Gilbert-cell mixer with DAC offset cancellation
(npn13G2 quad over an npn13G2 pair, rppd loads, 1 pF cap_cmim, CMFB, a differential current
DAC into the loads, an npn13G2/rppd bias with sg13_hv mirrors and cap_cmim filters). The plan
is the project's architecture document; what is not built yet stands in `signoff/pending`.

## Set-up on a fresh machine

    make demo     # builds gilbert_core and prints its conversion gain at tt after extraction
    make check    # the CI command: build, the kit's KLayout LVS, pytest, signoff run

`make demo` is the main job on the embedded default (sizing/gilbert_core.yaml). `make check`
passes the tests. CI runs `bash .ci/run`, which installs what it uses and calls `make check`.

## Tools it needs

| tool | use |
|---|---|
| `signoff` (1.6c) | the project's sign-off: `signoff run signoff/rx_mixer.toml`. Its last line is the verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on `signoff/pending`. |
| IHP SG13G2 0.3.0 at `$PDK_ROOT` | models, SG13_dev PCells, xschem symbols, the KLayout DRC and LVS decks |
| KLayout 0.30 (`klayout -zz`) | layout generators (layout/*.py) |
| the kit's KLayout LVS (`run_lvs.py`, deck sg13g2.lvs, run with `$PYTHON_EXE`) | `make lvs-kit` on every cell |
| xschem 3.4 | schematics (xschem/*.sch) to SPICE netlists |
| ngspice 45 | benches (benches/*.sp), run by signoff |
| Magic, Netgen | run by signoff for extraction and its lvs |
| Python 3.11, make, patch | the package `lean_bias` in `.venv`, the tests |

signoff's lvs does not compare resistor bodies (rppd w, l, b). The kit's KLayout LVS does, and
fails on any property error: `make lvs-kit` runs it on every cell (design review R2).

## Layout of the repository

    lean_bias/   the tool: sizing-record reader, xschem writer, CDL writer, layout helpers,
                 checks (the kit's LVS step), bench readers, cost measurement
    sizing/      one sizing record a cell: the one source of its device sizes
    xschem/      schematics and symbols; `lean-bias schematic CELL --check` compares them
                 with the sizing record
    layout/      one generator a cell (KLayout Python on klayout.db, SG13_dev PCells)
    benches/     ngspice decks, one a bench
    signoff/     rx_mixer.toml, rx_mixer.limits.toml (the locked specification), pending
    studies/     short simulations behind review findings
    docs/        budget, review table
    doc/         design review cases (reStructuredText)
    tests/       pytest; tests/cases (own inputs), tests/faults (patches, each a deliberate test bug)

## State

| cell | drawn | DRC (kit deck) | signoff lvs, pex | kit LVS | bench |
|---|---|---|---|---|---|
| gilbert_core | yes | clean | pass | match | core_gain (project stretch row) |
| bias_gen, dac, cmfb, rx_mixer | no | | | | |

Conversion gain of gilbert_core alone (bench-side 2 mA tail, LO 0.316 V peak at 2.400 GHz,
RF 1 mV peak at 2.401 GHz, IF 1 MHz), after extraction (parasitics = "c"), from
`signoff run signoff/rx_mixer.toml` in the clean-clone CI run of 2026-12-21
(build/signoff/rx_mixer/spec/values.csv):

| corner | gain_db | limit of the project row core_gain (stretch) |
|---|---|---|
| tt | 7.163 dB | >= 6 dB |
| ss_hot | 6.937 dB | >= 6 dB |
| ff_cold | 7.411 dB | >= 6 dB |

The cell's report, with its sizes, checks and the wire-resistance stand-in, is
docs/gilbert_core.md. Costs are in docs/budget.md. The review table is docs/review.md.
