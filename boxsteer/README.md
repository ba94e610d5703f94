# Measurements

The sign-off benches write ngspice records, and the post step turns them into figures. The post step runs `python3 -m boxsteer.post BENCH`. It reads `$SIGNOFF_DIR/BENCH.dat` and prints one `name = number` line per figure. Any fault in the record or the environment stops it with a message on stderr and a non-zero exit, so a missing figure is never read as a pass.

## Records

Every record is written by `wrdata` with `wr_singlescale` and `wr_vecnames` set, and columns are found by name. The DC bench writes its code points with the scale `code`. Node columns can be written as `v(outp)` or `outp`.

| Record | Columns |
| --- | --- |
| `linearity.dat` | `code`, `v(outp)`, `v(outn)` |
| transient | `time`, `v(clk)`, `v(d0)` to `v(d7)`, `v(outp)`, `v(outn)` |
| `glitch.dat` | transient columns and `v(tail)` |
| `power.dat` | `time`, `v(clk)`, `i(vvdd)` |

## Periods and settled values

The code of a period is read from the d pins at the rising crossing of clk, at half the clk high level. The cells switch on the following falling crossing, and every transient figure is timed from that update edge. The settled value of a code is the mean of outp - outn from 1.0 ns to 0.2 ns before the next update edge. The first two clock periods are dropped because the cells have no reset.

The output must be negative at code 0 and positive at code 255. A record that breaks this is refused, because swapped outputs would otherwise give a small INL. Where neither code is present (glitch, sine), the settled output must rise with the code.

## Figures

| Bench | Figure | Definition |
| --- | --- | --- |
| linearity | `inl_lsb`, `dnl_lsb` | largest magnitude, endpoint fit through codes 0 and 255 |
| linearity | `in_limits` | 1 when INL is within 1.0 LSB and DNL within 0.5 LSB |
| linearity | `dnl_quarter` | 1 when DNL is within 0.25 LSB |
| linearity | `monotonic` | 1 when every code is above the one below it |
| ramp, function | `inl_lsb` | largest deviation of a settled code from the line through the settled codes 0 and 255 |
| ramp, function | `dnl_lsb` | largest DNL over consecutive codes, printed only where there are some |
| ramp, function | `codes` | distinct codes measured |
| settling | `settle_ns` | from the update edge of the first 0 to 255 step until the output stays within 0.5 LSB of its settled value |
| glitch | `impulse_pvs` | magnitude of the area of the 127 to 128 transition minus that of 128 to 129, each against its own settled value over one period |
| settling, glitch | `kick_mv` | largest excursion of outp - outn past the value settled before the update edge, against the direction of the step (0 to 255, or 127 to 128), until the end of that period; 0 when it never goes the wrong way |
| glitch | `tail_mv` | largest excursion of `v(tail)` from its settled value after the 127 to 128 update edge |
| sine | `sfdr_dbc` | settled values of the last 32 codes, tone in bin 3, no window |
| power | `power_mw` | `$SIGNOFF_VDD` times the mean supply current over whole periods after the first two |

Notes:

- Rows of the DC sweep can come in any order. They are sorted by code and give the same figures.
- A transient record must run forward in time. A reversed one is refused.
- A code that is visited twice (codes 0 and 255 in the ramp) puts its mean on the endpoint line, and each visit is judged on its own for `inl_lsb`.
- The ramp record must hold a whole block of 64 codes, and the block of `$SIGNOFF_SEGMENT` when that is set. A cut-off record therefore fails.
- The sine record must end with one whole cycle of the 32-code tone, in any phase.
- A spur at Nyquist is halved before it is compared, so that it is on the same amplitude scale as the other bins.

## Switching order

`python3 -m boxsteer.order` writes `layout/switching_order.txt`, which the layout script reads, and prints endpoint INL for the drawn order and for plain row order under linear and quadratic gradients. A gradient scales every unit of a quad, so the check sees exactly the placement that Magic draws. A table that is missing, holds a line that is not three integers, repeats a quad or leaves an entry out is refused.

## Plot

`python3 -m boxsteer.plot OUT.png RECORD...` draws the datasheet curves into an 800 x 500 PNG. The kind of each record is taken from its file name. INL against code is drawn from `ramp.dat` records (one per segment, merged), `function.dat` or `linearity.dat`, and the output and spectrum from `sine.dat`.
