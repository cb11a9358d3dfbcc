# fesduplex-lane

fesduplex-lane is a simultaneous bidirectional die-to-die lane IP. Each end
drives 16 Gb/s NRZ onto one single-ended 3 mm interposer wire and receives
the far end's 16 Gb/s on the same wire at the same time. The far end forwards
an 8 GHz clock on a differential pair, centred on its data, and the receiver
samples at half rate on both phases of that clock. The design is pre-layout
on the predictive ASAP7 FinFET models at 0.7 V. One bit of one end is built
in transistors (hand-written SPICE in `spice/`). The logic for 16 lanes, with
its training sequencer and register block, is SystemVerilog in `rtl/`. The
statistical model, the benches, the channel and the measurement code are
Python with numpy, scipy and scikit-rf. At every corner the lane bench trains
the RTL on the model in Icarus and runs the transistor lane with the codes
that training found.

```
           d[7:0] @2G        q[3:0] @4G       dout       pad (3 mm coupled RLGC, 120 fF each end)
  logic -> tx_mux84 -------> tx_ser41 --+--> tx_driver --+----------------------------------> far end
           ck2, ck2b         p0..p270   |    seg[7:0]    |                                    (bench)
                                        | doutb          |
                                        +--> tx_replica -+-> rx_sub -> rx_amp -+-> rx_slicer even --+
                                             rep[5:0]        subp/n   pk[3:0]  +-> rx_slicer odd  --+-> rx_deser -> rx_d[7:0] @2G
  forwarded clock pair -> rx_fwdclk -> ck8/ck8b -> rx_clkdly -> cks/cksb -> slicers, rx_deser, rx_clkdiv -> ck4, ck2 (rclk)
                          vbn from rx_bias           dly[6:0]
```

## Results

The figures below are from the sign-off run of `.ci/run` on a clean clone
of commit bdc91ae, which ended SIGNOFF PASS: the transistor schematic of
all twelve blocks with the codes that the RTL found by training on the
model at each corner, the logic in Icarus and Verilator, and one lane
controller routed through the OpenROAD flow. The datasheet
(`doc/datasheet.rst`) has every row at every corner, the block figures, the
energy by block and the studies (crossed corners, drift after training,
doubled wire loads, timing mismatch).

| Figure | tt | Worst other corner | Limit | Status |
|---|---|---|---|---|
| PRBS7 bit errors, both directions at once | 0 | 0 | 0 | met |
| PRBS7 bits compared, each direction | 127 | 127 | 127 or more | met |
| Residual echo, far end quiet | 13.6 % | 16.1 % (ss_cold) | 20 % at ss | met |
| Eye height at the slicer input | 328 mV | 269 mV (ss_hot) | 70 mV at ss | met |
| Eye width at the slicer input | 0.85 UI | 0.90 UI (ss_hot) | 0.5 UI at ss | met |
| Energy per transmitted bit | 0.375 pJ | | 1.5 pJ at tt | met |
| Statistical eye at 1e-15 (model) | 221 mV | 169 mV (ss_hot) | 35 mV | met |
| Model against transistor eye | 1.3 % | 12.7 % (ff_cold) | 20 % | met |
| Pad return loss, DC to 8 GHz | 13.5 dB | 12.7 dB (ss_hot) | 10 dB at ss | met |
| Slicer offset, 3σ of 20 seeds | 22.0 mV | | 30 mV at tt | met |
| Logic bench failures (RTL) | 0 | | 0 | met |
| Outputs unknown after reset (RTL) | 0 | | 0 | met |
| Bring-up failures, model view and Verilated logic | 0 | | 0 | met |
| Route violations of one lane controller (routed) | 0 | | 0 | met |
| Setup slack, slow / fast (routed) | +0.011 / +0.273 ns | | 0 | met |
| Hold slack, slow / fast (routed) | +0.049 / +0.020 ns | | 0 | met |

The four planted faults (SDC in ns, echo update sign, replica fed true
data, a driver segment resistor) were each caught by their row. What is
not met, such as the plan's figures for the studies and the CI time, is
listed in `signoff/pending`, which CI prints.

## Tools

The project needs, on the machine:

- `signoff`, the sign-off command. Only a run whose last line is
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
  is on `signoff/pending`.
- ngspice 45 with the BSIM-CMG OSDI model, and the ASAP7 kit under
  `$PDK_ROOT` (default `/opt/pdk`).
- Python 3.11. `tools/install.sh`, which every make target that needs it
  runs, installs the packages of `requirements.txt` (numpy, scipy,
  scikit-rf, matplotlib, pytest, pytest-xdist, cocotb, systemrdl-compiler,
  peakrdl-cheader) and takes Icarus Verilog, Verilator, patch and g++ from
  the distribution where the machine lacks them.

## Use

Run the lane at the typical corner and print its figures:

```
make lane
```

Run the tests and the whole sign-off, as CI does:

```
make check
```

`make lane CORNER=ss_cold` runs another corner, and `make model` runs the
model bench alone. The block benches are `make bench-tx`, `bench-hybrid`,
`bench-amp`, `bench-deser`, `bench-clock` and `bench-offset`, each with
`CORNER=`. `make logic` lints the RTL and runs the logic bench,
`make bringup` builds the C++ bring-up program and runs it on the model's
register view and on the Verilated logic, and
`make plots PARAMS=... PHASE_UI=...` draws the model's eye, bathtub and
training trace from a model bench's Parameters file. `make flow` takes one
lane controller through the OpenROAD flow on ASAP7 into `build/flow` and
prints its route violations and its slack at the slow and fast corners,
`make flow-rows` runs the flow bench of `signoff/lane.toml` under signoff
against the locked rows, `make flow-fault` runs the configuration's planted
faults, the SDC written in ns among them, and `make plot-layout` draws the
routed controller. The flow's own `make lvs`
fails as installed, so the controller's LVS is not run.

The studies run outside CI, at the corners of `benches/studies/studies.toml`, and
their results are in the datasheet, failures too:

| Target | Runs |
|---|---|
| `make crossed` | every block bench at the five crossed corners, table in `doc/results/crossed_corners.csv` |
| `make drift` | the model with codes trained at another corner or supply (`DRIFT_RUN=` a sign-off run's model folder) |
| `make drift-lane DRIFT_CODES=... DRIFT_CORNER=...` | the transistor lane with codes trained elsewhere |
| `make wire2` | the lane bench at every corner with every wire load doubled, then `make margin-table` |
| `make mismatch-timing` | 20 seeds at tt of ck8's duty error and the replica's skew |
| `make plots-corners RUN=...` | the model's eye and bathtub at every corner of a lane bench run |
| `make energy-blocks CODES=... CORNER=tt` | the lane's duplex deck with each block on its own supply, energy per bit by block in `doc/results/energy_blocks.csv` |
