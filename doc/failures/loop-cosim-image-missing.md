# Loop bench waited without end for a missing modulator image

On a fresh checkout the loop bench was started with `signoff sim signoff/olovar.toml loop` before `make cosim` had built the modulator's co-simulation image. Every settling run sat idle at no CPU for over ten minutes: ngspice's d_cosim model started Icarus on a file that did not exist and waited for it instead of failing.

## Cause

The loop bench, unlike the divider bench, did not check that build/cosim/mash11_cosim.vvp exists before it started the runs that load it. `make lock`, `make plots` and `make check` build the image first, so only a direct `signoff sim` call met this.

## Fix

The loop bench now stops at once with an error that names the missing image and `make cosim`, and a pytest case checks that it does. The behavioural reference deck, which signoff runs as a plain deck, has no such check and relies on signoff's default time-out for a bench; `make records` builds the image before it.
