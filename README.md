# Egwatt

Egwatt characterises ASAP7 sequential cells in ngspice and writes Liberty for corners that the kit does
not ship, starting with SS at 125 C. It writes power first: internal power per arc, leakage per
when-state and pin capacitance, with the NLDM timing that OpenSTA needs to link. Every number in a
written library comes from Egwatt's own ngspice runs on the kit's cell netlists.

## 1. Commands

The two commands below are the whole interface.

| Command | What it does |
|---|---|
| `make` | characterises every built cell of `config/cells.tcl` at every corner of `config/corners.tcl`, one ngspice session per cell and corner (`make -j N`), and merges each corner into `build/lib/egwatt_CORNER.lib` |
| `make check` | the unit tests, the CI sample afresh, the own accuracy checks, Yosys mapping and the OpenSTA link, the timed paths, the 1 GHz block power checks, the cost benchmark, `signoff run signoff/sample.toml`, and the pending list |

`make CELLS=... CORNERS=...` runs another set. `RUN="srun -n1 -c1"` prefixes each session for a
cluster scheduler. `make samples` rewrites the committed sample in `lib/`. `make bench` compares the
ngspice time points of every bench of the sample with the least its own rules need and writes
`build/reports/cost.md`; it fails when a bench needs more than 1.2 times its least work. A
characterisation or check prints one line as each bench starts and one as it ends, with the cell,
corner, bench, points done of the total, simulated time, time points, and whether the bench ran or
was read from the cache. A rerun with nothing changed reads every bench from the cache and starts
no ngspice.

The launcher `bin/egwatt` also runs single steps, as listed below.

| Command | What it does |
|---|---|
| `bin/egwatt run FILE ?ARG ...?` | runs a user's command file with every user command available unqualified |
| `bin/egwatt help ?COMMAND?` | lists every user command with its synopsis, or prints one |
| `bin/egwatt list corners\|cells ?SET?` | prints the corners or cells of a set, or every defined one |
| `bin/egwatt events CELL` | prints the event table of a cell: every single input edge from every settled state, whether it switches an output (arc) or holds them (held), the pin and when it is booked on, and for an armed latch flip the edge whose group holds its excess |
| `bin/egwatt characterize CELL CORNER` | one cell at one corner, into `build/lib/CORNER/CELL.lib` |
| `bin/egwatt check CORNER CELL` | the own checks of one cell on the merged library of a corner |
| `bin/egwatt block CORNER` | the 1 GHz block power check at one corner |
| `bin/egwatt cost -corners CORNERS ?-cells CELLS? ?-times FILE? ?-output FILE?` | the cost benchmark of the given corners from the work accounts in `build/cost` |

`config/library.tcl` is the user's command file for the release libraries. It sources the corner
file and the cell list from its own folder, characterises every cell of the set `built` at every
corner of the set `release` into `build/lib/CORNER/CELL.lib`, and merges each corner into
`build/lib/egwatt_CORNER.lib`, printing one line per cell and corner. A narrower run is started
with `bin/egwatt run config/library.tcl -cells CELLS -corners CORNERS`. A command file receives
its words in `argv` and `argc` and its own path in `argv0`, as under tclsh. An error prints one
line with the file and line of the failing command and exits with status 1. The sets are declared
with `define_cell_set` and `define_corner_set` in `config/`, and the Makefile reads them through
`bin/egwatt list`.

## 2. Tools

The project needs these tools on the path. `.ci/run` installs Tcl and tcllib from Debian and stops
with a message when one of the others is missing.

| Tool | Use |
|---|---|
| tclsh 8.6 with tcllib | the `egwatt` package (`bin/egwatt`) |
| ngspice 45 with KLU | every simulation, with the kit's BSIM-CMG OSDI model |
| sta (OpenSTA) | linking, timed paths |
| yosys | mapping with `clockgate`, `dfflibmap` and `abc` |
| signoff | the project's sign-off |

The kit is read in place from `$PDK_ROOT/asap7` (netlists, models, `bsimcmg.osdi`) and
`$FLOW_HOME/platforms/asap7` (shipped Liberty headers, LEF).

## 3. Sign-off

`signoff` is the sign-off. `make check` runs `signoff run signoff/sample.toml` whole on the library
it has just built. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands on `signoff/pending`, which lists every cell, corner and part not built yet and is
printed at the end of `make check`.

## 4. Layout

The repository is laid out as shown below.

| Path | Contents |
|---|---|
| bin/egwatt | launcher |
| tcl/egwatt/ | the package |
| decks/ | SPICE deck templates |
| config/ | corner file and cell list |
| sta/, synth/, blocks/ | OpenSTA scripts, Yosys designs (`bank.v`, and `clock_gated_bank.v`, which `clockgate` maps onto ICGx1), block netlists |
| signoff/ | signoff configurations, locked limits copies, pending list |
| tests/ | tcltest files, cases/, fixtures/, faults/ |
| lib/ | committed Liberty sample |
| reports/ | short reports, each naming the run that made it |
| doc/ | method and design review |

## 5. Power in OpenSTA

Each flop's input pins carry one `internal_power` group for each state of the other pins: CLK's
groups name D and QN, and D's name CLK and QN. A clock rise that switches QN is written as 0 on CLK,
because its energy is on QN's arc. D's fall under `(CLK * QN)` also holds half of what the next CLK
fall draws to recharge the master's input stage after D rose and fell while CLK was high, less half
of what a D rise after that fall saves. One rise and fall of D in a CLK-high phase is then charged
about 7 % low and a rise, fall and rise about 7 % high, past the specification's allowance at
tt_0p70v_25c and ff_0p77v_0c, and no per-edge table charges both closer (section 3 of
`doc/method.rst`). Both stand on `signoff/pending`.
OpenSTA weighs that group by the duties of CLK and QN at every D edge, which puts the divide-by-2 of
section 11 at +9.9 %, just within its bound. The clock gate ICGx1 is written as a `clock_gating_integrated_cell` with a latch
group, and its pins' groups name the other inputs only (ENA, SE, CLK), never GCLK. Its gated clock edges are on CLK under `(!ENA * !SE)`. Under the
enabling whens the CLK fall holds the fall that flips the latch to 1 with GCLK held low, and GCLK's
fall arc holds the enabled fall less that flip, so it is negative. The excess of the
flip to 0 as GCLK falls is booked on the ENA or SE fall with CLK high that armed it, at one clock
slew (section 3 of `doc/method.rst`). OpenSTA 3.1 reads these tables as described below.

- Its power engine ignores `set_case_analysis` and `set_logic_zero`. A held input is set with
  `set_power_activity -input_ports d -activity 0 -duty 1` (or duty 0), and a held flop output with
  `set_power_activity -pins u1/QN -activity 0 -duty 0` (or 1), or from a VCD or SAIF file.
- An ideal clock reaches the clock pin with a slew of 0 ps. Use `set_propagated_clock` with
  `set_input_transition` on the clock port, so that the tables are read at the real slew.
- It weighs the when-states of a pin as independent: the duty of a when is the product of the
  duties of the pins it names. Where the design ties D to QN, as a divide-by-2 does, it charges
  about 10 % too much (section 11 of `doc/method.rst`). Exact duties of each pin from a VCD or
  SAIF file leave that product in place.
- It gives GCLK the activity of CLK weighted by the duty of ENA and never reads the test pin SE.
  In test mode (ENA low, SE high) the gate clocks its flops but OpenSTA charges GCLK and its net
  nothing. With ENA held low GCLK gets no activity, and the flops' clock pins behind the gate keep
  the clock's own activity, so they are charged as clocked. Set the gated clock's activity on the
  gate's output pin, for example `set_power_activity -pins g/GCLK -activity 2 -duty 0.5` for one
  rise and one fall a clock period in test mode, or `-activity 0 -duty 0` while the clock is gated
  off, or read it from a VCD or SAIF file of the run. An activity on the pin replaces OpenSTA's
  clock-gate rule and reaches the flops' clock pins. `-density` is counted per library time unit
  (ps here), not per second.
