<!-- Written by tools/ci_time_report.py from the stage table of one `make check` run; do not edit. -->
# Time of the CI stages

The figures below come from one `bash .ci/run` in a fresh clone of main at commit 6787b37 with an empty HOME, on 2026-12-20, where `make deps` found every package installed and is not timed, on a machine with 8 cores. CPU time counts every process that a stage started, so a stage that runs work in parallel shows more CPU than wall time.

| stage | wall minutes | CPU minutes | exit |
|---|---:|---:|---:|
| generator | 0.42 | 1.64 | 0 |
| unit | 0.03 | 0.05 | 0 |
| check-py | 0.55 | 0.61 | 0 |
| extract | 0.08 | 0.17 | 0 |
| check-strap | 0.01 | 0.01 | 0 |
| check-mag | 0.08 | 0.08 | 0 |
| signoff | 2.17 | 7.86 | 0 |
| all | 3.34 | 10.42 | |
