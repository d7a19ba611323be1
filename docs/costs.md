# What it costs

Moved from the README (issue 23).

## What it costs (`make bench`, and each study's report)

The full release study from an empty cache (six sets at once, 8 cores; its records committed in
0cb796a, 2026-12-17 05:57Z; both edges of a point in one transient then): **2 h 03 min**, 15.8 h of ngspice process time
for 353569 points. The goal of issue 10, 60 min on 8 cores from an empty cache, is **missed by about 2x**
and stands on the list. The last six-set run (99.1 min, docs/method.md, "Corners and netlist kinds") took part of its
points from the cache, so it says nothing about that goal. What moved it on 2026-12-17, each
kept only with its accuracy shown unchanged (see docs/ngspice.md):

* parallel fingers merged into one instance with `m` (`spice/parallel.py`): clkinv_8 3.3x, xnor2_4 3.5x
  (plain) less ngspice time, the others as they were;
* `alter` instead of `alterparam` + `reset` (which re-read the deck and its model files for every
  point): about a fifth of every point's cost;
* the six sets at once, sharing the cores (`cli.run_sets`, `runner.Gate`): the Python of one set (fits,
  index placement, checks, reports: 348 to 625 s a set, `python_s` in `reports/cost-*.json`) and the
  waits at its round barriers no longer idle the machine; ngspice was busy 96 % of the wall time;
* the early stop removed (a correctness fix, not a saving: it cut internal nodes' energy);
* each edge in its own transient (a correctness fix: the history effect): +2.4 % time points, +3.8 %
  ngspice seconds on 522 points of the ten cells; tt plain afterwards 8471.8 s of ngspice for 55940
  points (0.151 s a point), 41 min 51 s wall on 4 cores shared with other work, Python 369.5 s.

Per point, tt plain: 8084 s of ngspice for 56185 points (0.144 s a point), where the last study
before 2026-12-17 recorded 34319 s for 55561 (0.618 s a point, `reports/cost-tt.json` at 198df74;
on a machine shared with 3 other ngspice jobs, so part of that is load); alone on the idle machine,
`make study CORNERS=tt NETLISTS=plain` with merged fingers but still `reset`: 9838 s, 25 min 56 s wall.
Where the rest goes: points, not their cost. Tables of the 12 grids 22272 to 22793 points a set (fixed
by the study), evaluation 9040 to 9384, and certification 15736 to 44239: the ff sets need 11 to 17
points a side for five cells, and their certification alone is 44239 and 38976 points.

`make bench` (`piecegrid/bench.py`; 2026-12-17, idle machine, 8 cores, `make bench` and
`taskset -c 0,1 .venv/bin/python -m piecegrid.bench -j 2`, after the change to one transient per edge),
147 points (clkinv_8 and nand2_1, 7x7 log/log, both edges a point):

| | 8 cores (`-j 8`) | 2 cores (`-j 2`) |
|---|---|---|
| batched, trimmed models | 15.845 points/s/core (30 processes, 1.2 s) | 25.136 points/s/core (9 processes, 2.9 s) |
| one process per point, trimmed models | 6.561 | 7.369 |
| one process per point, the kit's whole model section | 0.257 | 0.267 |
| batched / one per point, kit's section (goal ≥ 15x) | **61.64x** | **94.14x** |
| batched / one per point, trimmed models | 2.42x | 3.41x |
| floor (model load taken out, one arc's points in one process) | 36.176 points/s/core; achieved 0.44 of it | 35.886; achieved 0.70 |
| merged fingers against as written (ngspice process time) | 1.97x | 2.37x |

(Before the change, the same day: 11.960 and 27.935 points/s/core batched, 53.63x and 85.76x, floor
ratio 0.31 and 0.72: the two runs differ by about what a shared machine's noise does, a 147-point
sample being seconds long.) At 8 cores the 147 points make too few batches to fill the pool
(30 processes, about a second of wall), so the per-core rate there is start-up bound; the 2-core
figure is the one a batch of a study sees. Peak ngspice resident memory 101 MB a process. The
projection (the cost records of the last study, scaled by a timed 90-point sample per set): 176.0 min
on 8 cores with the six sets at once (207.6 one after another), 636.6 min on 2 cores; the measured
six-set run took 123 min, so the projection overstates by about a third (the sample's 3x3 corners of a
9x9 grid include its heaviest loads).
