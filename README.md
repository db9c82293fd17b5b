# ninversionsizer

ninversionsizer sizes RF blocks whose transistors run in weak or moderate inversion on IHP SG13G2.
From one typed description of every device it writes the SPICE netlist, the GDS (drawn with the kit's KLayout PCells), the LEF abstract, the xschem symbol and a Verilog-A behavioural model, so the views cannot drift apart.
The first block is a double-balanced switched-transconductance mixer for a 2.4 GHz receiver, the second a current-reuse LNA for the same receiver.

## Use

    make          # builds the mixer's views with the kit installed on the machine, then checks and signs them off
    make test     # builds the device tables, runs the unit tests, the table proof, the layout check, sign-off
                  # and the model check of the mixer, then the layout check and sign-off of the LNA

Both commands first create the Python environment in `.venv`, with numpy, scipy, pandas, spicelib, matplotlib and KLayout's Python module from PyPI, which serves all of them.
The kit is found under `$PDK_ROOT/ihp-sg13g2`.

The device tables of sg13_lv_nmos and sg13_lv_pmos are built by `make tables` into `build/tables/` (about 120 MB, never committed).
`make proof` compares them with independent ngspice runs at ten bias points, `make charts` draws the gm/ID charts of `doc/tables.rst`, and `make speed` measures the table build and the lookup into `runs/tables.md`.

`make size` sizes the mixer from the tables. It writes `designs/mixer/sizing.toml`, which the views and every bench read, and its report `runs/mixer_sizing.md`; `make sizing-checks` holds the sizing model against simulation in `runs/mixer_sizing_checks.md`.

The mixer's benches are in `benches/mixer/` and run under `signoff`. `make prelayout` writes the schematic gain that the extracted gain is compared with, `make bench-checks` holds the bench figures against hand calculations and second simulations, `make mc RUNS=N` runs the matching bench for N Monte Carlo samples (200 by default), `make iip3-levels` measures IIP3 again from a second pair of levels, and `make noise-level` holds the white level of the noise bench's sources against their .noise sizing over 38 seeds. The last four run outside CI.

The committed small views are in `views/mixer/`. `make datasheet` builds `build/mixer/datasheet.rst` from the last sign-off run, and `make test` builds it after sign-off. `make model-check` compiles the Verilog-A model with openvaf, runs it in the conversion and bandwidth benches at tt and compares it with the extracted block's figures of the last sign-off run.

`make layout-check` runs our own check of the layout style (closed guard rings, ptap around NMOS and ntap in one n-well around PMOS, dummies at the row ends, mirrored IF routes), and `make lo-load` runs the lo_load bench on the schematic at tt, the drive power that the mixer's LO pins take from an LO buffer.
The design notes are in `doc/`.

The second block, a current-reuse LNA, is described in `ninversionsizer/lna/`.
`make size BLOCK=lna` sizes it from the tables and ngspice runs of the whole block, and writes `designs/lna/sizing.toml` and `runs/lna_sizing.md`.
The targets `views`, `update-views` (into `views/lna/`), `layout-check`, `prelayout`, `bench-checks` and `signoff` take `BLOCK=lna`, as in `make views BLOCK=lna`.
`make match BLOCK=lna` solves the off-chip matching network again on the RC-extracted block and writes `designs/lna/network.toml` and `runs/lna_match.md`. Run it after any change of the sizing or the layout.
The LNA has no Verilog-A model yet, and its benches in `benches/lna/` include `build/lna/network.spice`, written from `designs/lna/network.toml`, in place of the mixer's `bias.spice`.
`make bench-checks BLOCK=lna` holds S11, gain, K, B1 and the noise figure against a scikit-rf cascade and a Friis calculation, and `make iip3 BLOCK=lna` runs the two-tone bench on the extracted block at the three binding corners. Both run outside CI.

## Sign-off

`signoff` is a tool that the project needs. It is installed on the machine and is not part of the project.
It runs the kit's DRC and LVS, extracts parasitics, simulates our benches at every corner and checks each figure against the specification.
Only its last line `SIGNOFF PASS` means the block is signed off.
Items that are not met yet are listed in `signoff/pending`.

ngspice, KLayout, Magic, Netgen, openvaf and xschem are also taken from the machine.
