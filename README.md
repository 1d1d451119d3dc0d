# Wutrack

Wutrack is a library of asynchronous handshake cells for IHP SG13G2: C-elements, weak-condition half buffers, single-rail to single-track converters and the Single-Track Full-Buffer (STFB) stages of the Async1 test chip. Every cell is a row cell on the kit's CoreSite, 3.78 um high with VDD and VSS on Metal1 rails, so it drops into rows beside sg13g2_stdcell and shares their fill and power grid. All devices are sg13_lv_nmos and sg13_lv_pmos at 1.2 V.

Each cell is built from source. A hand-written CDL schematic states the circuit, and a short Python stick description places its transistors and wires on the row template. The generator draws every polygon with gdstk from a rule table whose entries carry the rule names of the kit's DRC deck, and it measures the row template (height, rails, wells, implants and ties) from the kit's own sg13g2_inv_1. The LEF abstract is written from the drawn GDS.

## Cells

| Cell | Function | Sites | Area (um²) | State |
|---|---|---|---|---|
| wu_c2_1 | Muller C-element with a weak keeper, drive 1 | 6 | 10.886 | drawn, LEF; no Liberty or Verilog yet |

The area is the lvs figure `wu_c2_1.area_um2` of `signoff run signoff/wutrack.toml`, run on 2026-12-22. Every other cell of the plan (wu_c2_2, wu_ac2_1, wu_wchb_buf, wu_srst, the STFB stages and the cells of later releases) is not drawn yet and has its row in signoff/pending.

### wu_c2_1

| Port | Direction | Function |
|---|---|---|
| A, B | input | C-element inputs |
| Y | output | rises when A and B are high, falls when both are low, holds otherwise |
| VDD, VSS | supply | Metal1 rails |

The keeper is 0.15 um wide and 0.59 um long. doc/margins.md gives its current ratio against each stack.

## Setting up

You need the IHP SG13G2 kit under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME`, ngspice 45, Magic, Netgen and KLayout, and the `signoff` command installed on the machine. Python 3.11 or later builds a virtual environment in `.venv` with gdstk, klayout, numpy and pytest from PyPI.

| Command | What it does |
|---|---|
| `make` | Installs the `wutrack` package into `.venv`, draws every cell into build/gds and writes its LEF into build/lef |
| `make test` | Runs `make`, the unit tests and `signoff run signoff/wutrack.toml`, then prints signoff/pending |
| `make keeper` | Runs the keeper fight bench of wu_c2_1 at tt and at the skewed corners |

Pins sit on the Metal2 tracks of the technology LEF (every 0.48 um), each with a Via1 landing. Committed LEF files in lef/ must equal the ones just built, and `signoff run` checks that.

## Sign-off

The library is signed off by `signoff`, a command installed on the machine and not part of this repository. `signoff run signoff/wutrack.toml` checks the kit's DRC on each cell and on abutted cells, LVS against the schematic, extraction, the LEF against the layout, that no cell equals a kit cell, and the locked specification in signoff/wutrack.limits.toml. Only a last line of `SIGNOFF PASS` means signed off. While anything is still open the verdict is `SIGNOFF OPEN`, and every open item stands in signoff/pending with its reason and the release that closes it. `make test` fails when the verdict is `SIGNOFF FAIL`.

## Repository

| Path | Contents |
|---|---|
| cells/CELL/ | the CDL schematic and stick description of each cell |
| wutrack/ | the generator: kit files, template, rule table, drawing, LEF, ngspice runs |
| lef/ | committed LEF abstracts |
| benches/ | ngspice benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the keeper margins |
| tests/ | unit tests, with inputs written here in tests/cases and files from elsewhere in tests/fixtures |
