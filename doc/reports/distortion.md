# Distortion

The thd bench (`benches/thd.sp`) drives the extracted `ctle` with a 200 mVpp differential sine at 100 MHz, at codes 0 and 15, and `busora.thd` takes the harmonics from five whole periods resampled at 50 ps. The distortion stretch row holds the worse of the two codes at -40 dB. signoff runs every deck under KLU (`reltol=1e-4 klu` in `signoff/ctle.toml`), and the bench keeps KLU, because both solvers give the same waveforms and KLU is the faster.

Every figure below comes from the build of commit c94bf24 made by its CI run in `/work/base`. Its `build/ctle` was copied into a worktree of the same commit, and the netlist that `signoff sim` extracted there is byte for byte the CI's `build/extracted/ctle.spice`. The runs were held to one or two cores while the CI's own signoff run used the others, so the run times are a rough guide.

## Figures at the three corners

These come from `signoff sim signoff/ctle.toml thd --corner CORNER` with the bench as committed (KLU). The CI's own signoff run printed the same figures.

| Corner | THD, code 0 | THD, code 15 | Row (at most -40 dB) |
|---|---|---|---|
| tt | -42.76 dB | -61.64 dB | met |
| ss_hot | -47.64 dB | -61.34 dB | met |
| ff_cold | -38.48 dB | -60.60 dB | missed by 1.52 dB |

Code 0 sets the figure at every corner. At code 0 the boost DAC drives MD's gate to vdd (1.979 V at ff_cold), so MD's channel shunts RD and the pair is hardly degenerated.

## KLU against Sparse at ff_cold

The Sparse run adds `option sparse` to the deck's control section, as the noise bench does. The iteration counts come from `rusage all` after each `tran`, in copies of the deck that signoff wrote, run with ngspice 45 on one core.

| Figure | KLU | Sparse |
|---|---|---|
| THD, code 0 (`signoff sim`) | -38.483 dB | -38.483 dB |
| THD, code 15 (`signoff sim`) | -60.595 dB | -60.595 dB |
| Newton iterations of the transient, code 0 and code 15 | 5976 and 6016 | 5976 and 6016 |
| time points, code 0 and code 15 | 2008 and 2008 | 2008 and 2008 |
| rejected time points | 0 | 0 |
| transient time, code 0 and code 15 (deck copy, one core) | 36.7 s and 25.5 s | 183.7 s and 176.7 s |
| whole `signoff sim` run, wall clock | 65 s | 342 s |

Both solvers take the same time points and about three Newton iterations a point, and neither rejects a point. The 50 ps maximum step sets every step. The resampled outputs of the two solvers differ by at most 1e-11 V. An earlier Sparse run of the same copy took 104.1 s at code 0, which shows how far the load of the machine moves these times, but Sparse was about three to seven times slower than KLU in every run. Note that at ff_cold KLU needs dynamic gmin stepping to find the operating point, which Sparse finds directly, and both reach the same point.

## Finer steps

The same deck copies were run with a 10 ps maximum step, and with reltol tightened to 1e-6 at the 50 ps step. The output is still resampled at 50 ps.

| Run | Solver | THD, code 0 | THD, code 15 | Time points, code 0 | Rejected, code 0 | Transient time, code 0 |
|---|---|---|---|---|---|---|
| 50 ps, reltol 1e-4 | KLU | -38.483 dB | -60.595 dB | 2008 | 0 | 36.7 s |
| 10 ps, reltol 1e-4 | KLU | -38.477 dB | -60.591 dB | 10006 | 0 | 118.1 s |
| 10 ps, reltol 1e-4 | Sparse | -38.477 dB | -60.591 dB | 10006 | 0 | 748.2 s |
| 50 ps, reltol 1e-6 | KLU | -38.479 dB | -60.596 dB | 2016 | 3 | 45.1 s |

At the 10 ps step the two solvers again take the same points and iterations (26363 at code 0 and 20112 at code 15), and their outputs differ by at most 1e-11 V.

## Hand estimate

The operating point of the extracted netlist at ff_cold gives, for each side of the pair (14 fingers), gm = 9.885 mS, gmb = 1.737 mS and Id = 0.625 mA, so gm/Id = 15.8 /V and V* = 2·Id/gm = 126 mV. The kit's models at ff_cold give 208.7 ohm for each half of RD and 0.466 pF for each half of CD, so Cdeg = 0.933 pF between the sources. MD's channel conductance is 28.2 mS at code 0 and 7e-22 S at code 15, so the devices alone give Rdeg = 32.7 ohm and 417 ohm.

The wiring of the extracted source nets adds to this, so Rdeg is taken from the operating point instead. A differential input of +0.5 mV and then -0.5 mV moves the pair's differential drain current by a Gm of 6.918 mS at code 0 and 2.663 mS at code 15. With Gm = gm / (1 + (gm + gmb)·Rdeg/2), Rdeg is 73.8 ohm at code 0 and 467 ohm at code 15.

For a 100 mV peak differential input, v/V* = 0.79. The undegenerated pair's third harmonic is (v/V*)²/12 by the tanh law (-25.7 dB) and (v/V*)²/32 by the square law (-34.2 dB). Degeneration divides it by |1 + T(f)|²·|1 + T(3f)|, with

    T(f) = gm·Zs / (1 + gmb·Zs),    Zs = (Rdeg/2) / (1 + j·2πf·Rdeg·Cdeg)

| Code | Rdeg | \|1 + T(100 MHz)\| | \|1 + T(300 MHz)\| | Reduction | HD3, square law | HD3, tanh law | Simulated THD |
|---|---|---|---|---|---|---|---|
| 0 | 73.8 ohm | 1.342 | 1.338 | 7.7 dB | -41.8 dB | -33.3 dB | -38.48 dB |
| 15 | 467 ohm | 2.600 | 2.336 | 24.0 dB | -58.1 dB | -49.6 dB | -60.60 dB |

At gm/Id = 15.8 /V the pair is in moderate inversion, between the two laws, and the simulated code-0 figure lies between the two estimates. At code 15 it lies 2.5 dB below the square law. Both solvers give the same figure, and the estimate agrees with it in order at both codes. It cannot settle the row by itself, because the square law puts code 0 below -40 dB.

The quasi-static estimate settles it. A DC sweep of the extracted netlist at code 0 from -120 mV to 120 mV differential, in 0.1 mV steps, was sampled at a 100 mV peak cosine. It gives a gain of 1.0885 and a third harmonic of -38.25 dB, against a fundamental gain of 1.0891 and -38.48 dB from the transient. The sweep was run under both solvers, whose outputs differ by at most 1.3 nV. A DC sweep has no time step, and at code 0 Cdeg's impedance at 300 MHz (570 ohm) is far above Rdeg, so the static curve is a fair model there.

## Conclusion

The bench keeps KLU. The two solvers agree to 1e-11 V on the output waveform, and a five times finer step or a hundred times tighter reltol moves the figures by less than 0.01 dB. The hand estimate brackets code 0 at ff_cold between -41.8 dB and -33.3 dB, and the quasi-static sweep places it at -38.25 dB. The distortion row is missed at ff_cold by 1.52 dB (-38.48 dB against -40 dB), by code 0, and the miss belongs to the circuit, not to the solver. The circuit was not changed.

## The resized point

The core has since been sized again, at the nine conditions of the DAC plan (`doc/reports/sizing.md`). The signoff run of commit 61dc6b0, which ended `SIGNOFF OPEN ctle (not signed off): 7 passed; open: spec; not applicable: goals`, gives -47.15 dB at tt, -51.20 dB at ss_hot and -42.90 dB at ff_cold with the same bench under KLU, so the stretch row is met at every corner. Code 0 sets the figure at every corner. The solver comparison and the hand estimate above were not run again on that build.

## Commands

| Step | Command |
|---|---|
| figures as signoff runs them | `taskset -c 4,5 signoff sim signoff/ctle.toml thd --corner ff_cold`, and `--corner tt`, `--corner ss_hot` |
| Sparse through signoff | the same at ff_cold, with `option sparse` added after `set num_threads=1` in `benches/thd.sp` for the run |
| deck copies | `ngspice -b run.sp` on copies of `build/signoff/ctle.sim.thd/spec/thd/ff_cold/run.sp` with `rusage all` after each `tran`, and the solver, maximum step or reltol changed, each pinned to one core with `SPICE_USERINIT_DIR` at signoff's `.spiceinit` |
| THD of a copy | `busora.measure.thd_figures` on the copy's folder |
| operating point | `op` at codes 0 and 15 on a copy, printing gm, gmb, gds and id summed over the pair's and MD's fingers, and again with the inputs 0.5 mV either side of vcm_in |
| RD and Cdeg | one `sky130_fd_pr__res_high_po_2p85` (l = 0.89) and one `sky130_fd_pr__cap_mim_m3_1` (16.13 by 16.13) at the ff_cold models and -40 °C |
| quasi-static sweep | `dc vdiff -0.12 0.12 0.1m` on a copy whose inputs are driven by a differential source about vcm_in |
