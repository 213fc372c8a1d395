# Measurement library

The post scripts of the benches reduce each ngspice run to figures with this package. It depends on numpy alone. Every function either returns a finite number or raises a subclass of `measure.MeasureError`, and it never returns 0, NaN or a default in place of a result it could not obtain.

## Exceptions

| Exception | Raised when |
|---|---|
| `InputError` | an input is missing, empty, malformed, non-finite or of the wrong sign |
| `UndecidedError` | the data is readable but cannot decide the result (band outside the data, window not coherent, envelope still moving at the end of the record) |
| `SimulationError` | the ngspice log reports an error, an interrupted or aborted analysis, or a timestep too small |
| `OperatingPointError` | the operating point came from the transient-op fallback of ngspice, or was not found (a subclass of `SimulationError`) |
| `DeadBiasError` | a reference current shows that the bias did not start |
| `LoopSignError` | the loop gain is negative at mid-band |

## Functions

| Module | Function | Result |
|---|---|---|
| `ngspice` | `read_wrdata(path)` | dict of vector name to array, with the scale under its own name |
| `ngspice` | `check_log(text)` | nothing, or one of the exceptions above |
| `sparam` | `db20(x)` | 20 log10 abs(x) |
| `sparam` | `band_min_db(freq, s, f_lo, f_hi)`, `band_max_db(...)` | least or greatest abs(s) in dB over the band |
| `sparam` | `value_at(freq, s, f0)` | complex value at f0, linearly interpolated |
| `sparam` | `mu(s11, s12, s21, s22)` | Edwards-Sinsky stability factor |
| `noise` | `noise_factor(vn_in, r_source, t0=290.0)` | noise factor F |
| `noise` | `noise_figure_db(...)`, `band_max_nf_db(freq, vn_in, r_source, f_lo, f_hi)` | noise figure in dB, greatest over the band |
| `settle` | `tone_envelope(t, v, f0, t_start, t_stop)` | period centre times and tone amplitudes |
| `settle` | `settle_time(t_env, amp_env, amp_ref, t_event, tol_db=1.0, hold=...)` | seconds from t_event to the last entry into the band |
| `settle` | `transducer_gain_db(amp_out, amp_emf)` | 20 log10(2 amp_out / amp_emf) |
| `intercept` | `iip3_dbm(t, v, f1, f2, t_start, t_stop, p_in_dbm)` | lower of the two IIP3 sides in dBm |
| `gain_steps` | `steps_db(freq, gains)`, `band_steps_db(freq, gains, f_lo, f_hi)` | each setting over the next lower one in dB, at every frequency or over the band |
| `gain_steps` | `step_error_db(steps, nominal)` | greatest distance of any step from its nominal size |
| `gain_steps` | `group_delay_s(freq, gain, f0)` | -d(phase)/d(omega) at f0 from the points either side |
| `gain_steps` | `largest_change(values)`, `change_from_first_pct(values)` | largest spread, greatest departure from the first value in percent |
| `compression` | `input_compression_dbm(levels_dbm, gains_db, drop_db=1.0)` | input level at which the gain is drop_db below that of the lowest level |
| `loop` | `tian_loop_gain(v1, i1, v2, i2)` | complex loop gain T |
| `loop` | `phase_margin_deg(freq, T)` | least phase margin in degrees |
| `bias` | `bias_ratio(i_op, i_ramp, i_edge, i_design)` | the ratio to the running current lying farther from 1, the running current being i_op, or i_design where i_op is under half of it |
| `bias` | `power_mw(vdd, i_supply, i_ref, i_ref_design)` | supply power in mW |
| `checks` | `envelope_pair(t_name, t, amp_name, amp)` | an envelope's time and amplitude, checked |
| `report` | `figure_line(name, value)`, `print_figure(name, value)` | the line `name = value` with 6 significant digits |

Band functions use the simulated points between f_lo and f_hi and need at least 3 of them. The band must lie inside the swept range.

## Reading ngspice output

The deck must run `set wr_singlescale` and `set wr_vecnames` before `wrdata`. In ngspice 45 a complex vector (ac) is written as two columns under the same name, real part first, and a real vector (tran, dc and the noise spectra) as one column. The scale of an ac plot is written once, as a real column. A real vector listed twice in one `wrdata` command cannot be told from a complex one, so it is refused.

The log given to `check_log` must hold both output streams of ngspice, because the transient-op notes are printed on stderr (`ngspice -b deck.cir > run.log 2>&1`). The patterns are kept in `measure.ngspice.LOG_PATTERNS`. The echoed title line (`Circuit: ...`) is not searched.

## Transient records

Both transient measurements resample the record linearly onto a uniform grid of 64 points per period. Linear interpolation reads a tone low by about (pi f h)^2 / 3 for a time step h, which is 0.07 dB at 20 points per period, 0.04 dB at 27 (a 5 ps step at 7.25 GHz) and 0.003 dB at 100. Every step inside the window must be at most 1/20 of the shortest period involved, or `UndecidedError` is raised. The error always reads the amplitude low, and it moves the entry into a 1 dB band on a slow tail by several nanoseconds when the tail decays over hundreds of nanoseconds, so the wake-up record should be finer than the limit.

`settle_time` compares the envelope with amp_ref, which must come from outside the record (the benches use the ac gain of the enabled amplifier at the same corner and fixture). The envelope must lie inside the band for the whole final `hold` seconds of the record and must be outside it at some point after t_event.

`iip3_dbm` needs a window holding a whole number of cycles of f1, f2, 2f1-f2 and 2f2-f1, to within 1e-6 of a cycle. The floor is the largest amplitude found at empty bins halfway between the tones, and each IM3 tone must be more than 3 dB above it.

## Loop gain probe

The loop is broken at a wire that carries the whole loop signal, with nodes `a` and `b` at its two ends. Two ac runs are made with

```
* run 1
Vi b a dc 0 ac 1
Ii 0 a dc 0 ac 0
* run 2
Vi b a dc 0 ac 0
Ii 0 a dc 0 ac 1
```

The second run can follow the first in one control block with `alter Vi acmag = 0` and `alter Ii acmag = 1`.

| Argument | Quantity |
|---|---|
| `v1`, `v2` | v(a) in run 1 and run 2 |
| `i1`, `i2` | i(Vi) in run 1 and run 2, the ngspice branch current, positive into `b`, through Vi and out at `a` |

Either end of the break may face the amplifier. T is the return ratio, so a negative-feedback loop has T real and positive at mid-band and a closed-loop response of 1/(1+T). `phase_margin_deg` raises `LoopSignError` when T has a negative real part both at the lowest frequency where abs(T) >= 1 and at the peak of abs(T). It takes the phase at each crossing modulo 360 degrees, and raises `UndecidedError` when the phase moves more than 90 degrees between two points where abs(T) is within 20 dB of unity.
