# Dawnlog

Dawnlog sizes SKY130 1.8 V analog blocks from equations, writes their schematic netlists and Magic layout scripts, and hands them to the `signoff` command for DRC, LVS, extraction and the specification table. The first block is a logarithmic pixel with simplified correlated double sampling: five pixels with gate and n-well tied PMOS photodetectors above one SCDS column cell.

## 1 Set-up and use

Two commands do all of the set-up and work, from the project's root.

| Command | What it does |
|---|---|
| `make` | makes a Python environment in `.venv`, sizes `designs/logpixel.toml`, writes the netlists to `build/cells/` and the layouts to `build/gds/` |
| `make test` | does all that `make` does, then runs the pytest suite and `signoff run signoff/logpixel.toml` whole side by side, prints the suite's output and then sign-off's, and fails when either fails |

`make cells` copies the built netlists and testbenches over the committed ones in `cells/` and `benches/` after a change of sizes. `make characterise` refits the device table `dawnlog/data/devices.toml` from ngspice sweeps at every process and temperature of both locked limits files and of the design's crossing corners, fits the photodetector at each corner of the pixel block and its crossings, and screens every fitted size. It takes about ten minutes on six workers (`make characterise JOBS=6`). It ends by fitting every multi-finger device that the sizing places at its own finger count, and `make fingers` runs that step alone after a change of size, in about two minutes. `dawnlog heldout` compares the table with ngspice at the fixed points of `tests/cases/heldout_points.toml`, which the fit never saw. `PYTHONPATH=$PWD .venv/bin/python tests/kick_probe.py` runs the second read with a sixth row held through the frame wait, on the schematic or, with `--extracted`, on an extraction, and prints it beside Dawnlog's prediction. `make noise` runs the shot noise testbench of one pixel at every corner and writes its figures, beside their hand figures, to `build/noise/report.txt`. `make crossings` runs the slope testbench on the extracted `pixel_column` at the locked and crossing corners of `studies/logpixel_crossings.toml`, outside CI, and writes each darkest decade and row beside its prediction to `build/crossings/report.txt`. `make tolerance` runs the readout and slope testbenches at their solver tolerance and one tenfold tighter, outside CI, and writes their figures to `build/tolerance/report.txt`. `make mismatch` refits the threshold and MIM mismatch table `dawnlog/data/mismatch.toml` from 400-instance runs of the kit's models, in about 40 minutes on two cores. `make fpn` runs the 40-column FPN testbench on the schematic at tt, ss_cold and ff_hot with two seeds, and `make fpn_groups` runs it at tt once with every mismatch and once with each group of devices silenced, and writes each group's sigma beside Dawnlog's predicted term to `build/fpn_groups/report.txt`. Both run outside CI.

## 2 Tools the project needs

The project needs the machine's `signoff` command, which is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list `signoff/pending`, and no block is released while that list holds a row. The flow also needs ngspice, Magic, netgen and KLayout on PATH, the SKY130 PDK under `PDK_ROOT` (default `/opt/pdk`, kit `sky130A`), Python 3.11 or newer, and `make`. `.ci/run` installs `make` and a Python with `venv` from Debian's packages where they are missing, and fails when any other tool is absent.

## 3 Flow

A design file holds the targets and any sizes fixed by hand. `dawnlog size` turns it into sizes and budgets, printed at every corner and written to `build/logpixel/sizing.json` and `sizing.txt`. A design file may also name a limits file of crossing corners, where the slope prediction and the darkest decade are given for the sizes and biases that the locked corners set. The sizing itself meets the locked corners only. `dawnlog build` also writes the four netlists, the readout, slope and noise testbenches `build/benches/readout.sp`, `slope.sp` and `noise.sp`, the predicted decade slopes `build/logpixel/slope.toml` and `build/logpixel/sizes.tcl`, which the Magic scripts under `layout/` read. Sign-off runs both testbenches on the extracted `pixel_column` and `column_bias` at every corner. Each testbench loads the shared IBIAS and IREF lines with the other 39 columns' MLOAD, MSRC and MP1 devices, whose drains follow the column under test, and counts a fortieth of `column_bias` in the column current. Each puts a sixth `log_pixel` on COL, which stands for the rest of a 480-row column. It is read before each pass and stays selected through the frame wait, and the five measured pixels are read once in ascending and once in descending order of photocurrent. The readout's post script `python -m dawnlog.settling` reads the waveforms that the deck writes and prints the settling time of the second read in the worse order. The slope's post script `python -m dawnlog.slope` compares each decade's step on OUT with the prediction for the corner and prints the worst error of either order. Both post scripts fail the run when ngspice's log shows an operating point that did not converge or was replaced by a transient one. The prediction is the weak-inversion law of the load carried through the detector, the off-switch leakage, the follower, the select gate, the SCDS gain and the buffer at their own operating points, so a load driven out of weak inversion shows as a slope error. A size fixed in the design file is built as given, with a warning for each budget that it breaks. Before anything is written, both commands screen every transistor size in ngspice with the kit's model parameter checks on, once for each process and temperature of the limits file, in `build/screen` (`--jobs` runs in parallel, default 2). A size is refused where its model bin fails the check, or where its channel off current at 1.62 V is above 1 fA and above its off current at a corner of faster process and no lower temperature. A refused size that the design file fixes is built as given with a warning, and any other stops the command. The sizer itself steps round the fitted sizes that the same screen refused when the table was made. A design file that is missing, cannot be parsed or names an unknown device stops the command with an error before anything is written.

## 4 Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `dawnlog/` | device model and fits, sizing, budgets, netlist writer, command line |
| `designs/` | design files |
| `cells/` | generated schematics, held equal to the built ones by sign-off |
| `benches/` | generated testbenches, held equal to the built ones by sign-off |
| `layout/` | Magic Tcl layout scripts |
| `signoff/` | sign-off configuration, the copied locked limits and the pending list |
| `studies/` | sign-off configurations of the crossing run and the tolerance study, outside CI |
| `doc/` | the pixel block's datasheet, the device model's datasheet and the design review |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
