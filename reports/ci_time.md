<!-- Written by tools/ci_time_report.py from the stage table of one `make check` run; do not edit. -->
# Time of the CI stages

The figures below come from one `bash .ci/run` in a fresh clone of main at commit 8c91b40 with an empty HOME, on 2026-12-20, where `make deps` found every package installed and is not timed, on a machine with 8 cores. CPU time counts every process that a stage started, so a stage that runs work in parallel shows more CPU than wall time.

| stage | wall minutes | CPU minutes | exit |
|---|---:|---:|---:|
| generator | 0.15 | 0.48 | 0 |
| unit | 0.01 | 0.01 | 0 |
| check-py | 0.07 | 0.07 | 0 |
| extract | 0.04 | 0.05 | 0 |
| check-strap | 0.00 | 0.00 | 0 |
| signoff | 0.67 | 1.32 | 0 |
| all | 0.94 | 1.93 | |
