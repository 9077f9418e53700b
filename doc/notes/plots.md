# Datasheet plots and table

`make plots` runs tools/plots.py, which starts one `signoff sim` call for each plot, one after
another, with nominal devices and the amplifier's extracted layout. For a waveform it copies the
run deck that signoff leaves in the run folder (run.sp with cells.spice and the controller's
compiled copy), adds `wrdata` to its control block and runs ngspice once more on the copy, with
one thread. Nothing is written into benches/. Matplotlib is not on the machine, so the target
installs it into a venv under build/plots/.

## Wall times

The last `make plots`, on the circuits of commit 3eee483 in the working checkout, took 721 s for
its eight steps, pinned to 2 of the machine's 8 cores (`taskset -c 6,7`; the script used at most
2), while the CI run of the same commit used the machine's cores. Each line is one step, as the
script logs it in build/plots/times.txt.

| Step | Seconds |
|---|---|
| `signoff sim` load_step at tt | 67 |
| ngspice on the copy of the load_step deck | 66 |
| `signoff sim` model at tt | 96 |
| `signoff sim` loop at three corners, 72 points, `-j 2` | 156 |
| `signoff sim` psrr at tt | 6 |
| ngspice on the copy of the psrr deck | 4 |
| `signoff sim` startup at tt, 1 mA | 168 |
| ngspice on the copy of the startup deck | 155 |

## Figures of the plot runs

These runs hold nominal devices, so they differ from the CI run's worst cases with samples.

| Plot run | Figure |
|---|---|
| load_step at tt | undershoot 104.2 mV, overshoot 136.5 mV |
| model at tt | model: undershoot 103.9 mV, overshoot 148.9 mV; transistors: 104.2 mV and 136.5 mV |
| loop at three corners, 72 points | no point below 35 degrees, lowest 39.44 degrees at tt with 1 uF and 10 uA |
| psrr at tt | within 0.1 dB of the bench's own 10 kHz figure (the script's check) |
| startup at tt, 1 mA | ready at 3.86 us, rst_n at 8.99 us, trim_done at 41.60 us, code 16, error 0.106% |

## Notes

- With `--samples 0`, signoff sim leaves out every row that has samples, and with them the loop's
  grid. The loop plot therefore passes the grid with `--at` and reads the margins from the lines
  that signoff sim prints, since spec/values.csv stays empty. The script fails unless all 72
  margins are printed.
- The first copy of the start-up deck ran without the controller. signoff places a compiled copy
  of rtl/trim_ctrl.sv in each run folder (cosimNNNN), and d_cosim found no ports ("mismatched
  XSPICE/co-simulator input counts: 4/0"), so trim_done never rose. The script now copies every
  file of the run folder and fails on that warning or on any ngspice error line.
- The PSRR copy sweeps 10 Hz to 100 MHz with the loop closed. The bench's own 10 kHz figure is the
  check that the copy matches it, within 0.1 dB.
- The load-step plot also runs the model bench at tt and draws the model's vout over the
  transistors'. The model applies the step 60 us in, after its own trim, so its curve is moved
  50 us earlier to line up with the load_step deck's step at 10 us.
- A models configuration labels every value in spec/values.csv as schematic, including those of
  benches that hold the extracted amplifier. tools/datasheet_table.py takes a row's source from
  the cells.spice of one of its bench's run folders instead, where the extracted amplifier is
  marked "ota, extracted by Magic".
