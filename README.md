# lean-bias

lean-bias sizes RF bias on IHP SG13G2 by hand analysis written as code. It is proved on one
block, rx_mixer: a 2.4 GHz double-balanced Gilbert-cell mixer with DAC offset cancellation
(npn13G2 quad over an npn13G2 pair, rppd loads, 1 pF cap_cmim, CMFB, a differential current
DAC into the loads, an npn13G2/rppd bias with sg13_hv mirrors and cap_cmim filters). The plan
is the project's architecture document; what is not built yet stands in `signoff/pending`.

## Set-up on a fresh machine

    make demo     # sizes rx_mixer from specs/rx_mixer_2g4.yaml, builds gilbert_core and the
                  # device tables, prints the hand analysis of the core at three corners and
                  # its conversion gain at tt after extraction
    make check    # the CI command: build, the kit's KLayout LVS, pytest, signoff run, the
                  # P/N balance check, the hand gain against signoff's within 1 dB, explain

`make demo` is the main job on the embedded default spec (specs/rx_mixer_2g4.yaml). `make check`
passes the tests. CI runs `bash .ci/run`, which installs what it uses and calls `make check`.

## Tools it needs

| tool | use |
|---|---|
| `signoff` (1.6c) | the project's sign-off: `signoff run signoff/rx_mixer.toml`. Its last line is the verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on `signoff/pending`. |
| IHP SG13G2 0.3.0 at `$PDK_ROOT` | models, SG13_dev PCells, xschem symbols, the KLayout DRC and LVS decks |
| KLayout 0.30 (`klayout -zz`) | layout generators (layout/*.py) |
| the kit's KLayout LVS (`run_lvs.py`, deck sg13g2.lvs, run with `$PYTHON_EXE`) | `make lvs-kit` on every cell |
| xschem 3.4 | schematics (xschem/*.sch) to SPICE netlists |
| ngspice 45 | benches (benches/*.sp), run by signoff; the device tables (`lean-bias tables`) |
| Magic, Netgen | run by signoff for extraction and its lvs |
| Python 3.11, make, patch | the package `lean_bias` in `.venv`, the tests |

signoff's lvs does not compare resistor bodies (rppd w, l, b). The kit's KLayout LVS does, and
fails on any property error: `make lvs-kit` runs it on every cell (design review R2).

## Commands

    lean-bias tables --device npn13G2 --corners tt,ss,ff   # also sg13_hv_nmos, sg13_hv_pmos, rppd
    lean-bias size mixer --spec specs/rx_mixer_2g4.yaml     # sizing record, legs and schematic
    lean-bias size mixer --check                            # exit 1 when a committed one differs
    lean-bias size bias --legs tail,dac,cmfb --ripple 1MHz  # bias_gen from sizing/legs.yaml, and
                                                            # the dac cell from its dac leg
    lean-bias predict gilbert_core [--against VALUES_CSV ...] [--extracted NETLIST]
                                                            # hand analysis at the locked corners
    lean-bias explain mixer                                 # each prediction beside simulation
    lean-bias schematic gilbert_core --check                # schematic against the sizing record
    python -m lean_bias.checks.balance                      # P/N wiring balance on signoff's extraction

The tables are ngspice sweeps at the temperature and grades of each locked corner, written to
build/tables (DEVICE_PROCESS.npz, and a PNG a device), and at each crossing of the spec
(DEVICE_NAME.npz). The hand analysis (lean_bias/analysis) reads them. The analysis note gives
every figure with its test or run. `size mixer` evaluates the output stack at 252 points,
crossings included, and refuses a sizing that misses one; the sizing note has its method and
figures. `explain mixer` needs the report of the last `make signoff` and draws
build/explain/gain.png.

## Layout of the repository

    lean_bias/   the tool: kit corners, ngspice runs, device tables, hand analysis, sizing-record
                 reader, xschem writer, CDL writer, layout helpers, checks (the kit's LVS step),
                 bench readers, cost measurement
    specs/       the design intent of rx_mixer (limits and corners come from the locked file)
    sizing/      sizing records written by `size mixer`, the one source of device sizes, and
                 the leg figures of the bias cells
    xschem/      schematics and symbols
    layout/      one generator a cell (KLayout Python on klayout.db, SG13_dev PCells)
    benches/     ngspice decks, one a bench
    signoff/     rx_mixer.toml, rx_mixer.limits.toml (the locked specification), pending
    studies/     short simulations behind review findings
    doc/         the design review table, the analysis note, the sizing note, the cell reports,
                 the budget
    tests/       pytest; tests/cases (own inputs), tests/faults (patches, each a deliberate test bug)

## State

| cell | drawn | DRC (kit deck) | signoff lvs, pex | kit LVS | bench |
|---|---|---|---|---|---|
| gilbert_core | yes | clean | pass ("rc"); P/N balance within 1.01 % | match | core_gain, core_balance (project stretch rows) |
| bias_gen | yes | clean | pass ("rc") | match | bias (five binding leg supply rows, met at three corners, the dac leg's into a 15-unit replica (with the dac cell the ripple is higher at every corner: the 2.0 uA/V share met at no corner, 3.523 uA/V exceeded at tt and ff_cold); open_filter_cap and open_tail_filter_cap caught; reference_drift); startup with gilbert_core (startup_vce met at tt and ss_hot, open at ff_cold: 1.530 V; startup_settled; no_startup caught; startup_time stretch) |
| dac | yes | clean | pass ("rc"); OUTP/OUTN balance within 0.24 % | match | dac_cell on the extracted bias_gen (full scale within 10 % of size bias and monotonic at three corners and over 30 mismatch samples, project rows; open_dac_msb caught) |
| cmfb, rx_mixer | no | | | | |

Conversion gain of gilbert_core alone (bench-side 2 mA tail, LO 0.316 V peak at 2.400 GHz,
RF 1 mV peak at 2.401 GHz, IF 1 MHz), after extraction with parasitics = "rc", from
`signoff run signoff/rx_mixer.toml` on the re-sized core, 2026-12-21
(build/signoff/rx_mixer/spec/values.csv), beside the hand prediction of `make predict` with the
extracted wiring:

| corner | gain_db | hand prediction | limit of the project row core_gain (stretch) |
|---|---|---|---|
| tt | 7.869 dB | 7.853 dB | >= 6 dB |
| ss_hot | 7.659 dB | 7.684 dB | >= 6 dB |
| ff_cold | 8.096 dB | 8.034 dB | >= 6 dB |

The sizing note has the sizer's method, the stack's margins and the leg figures. The cell
report (gilbert_core) has its sizes, checks and the wire-resistance stand-in. The analysis note
has the device tables and the hand equations. The budget document has the
costs, and the design review table the findings R1..R24 with their state.
