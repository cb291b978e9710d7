# CI budget

CI must finish `bash .ci/run` within 60 minutes on as few as 2 cores. Each step below is timed once when it is written, from a clean clone with an empty HOME.

| step | wall time | machine | run |
|---|---|---|---|
| whole .ci/run | 9 s | 8 cores | clean clone of the commit that added inv_pair |
| make test (16 cases) | 2.2 s | 8 cores | same run |
| signoff run, inv_pair only (drc 5 s, lvs 1 s, pex 1 s) | 5 s | 8 cores | same run |

The Debian packages were already installed on that machine, so the run did no apt-get install.
