#!/bin/sh
# model_margins over the datasheet's supplies, for doc/figures/plot_margins.py; outside CI
set -e
config=signoff/veescaledsram.toml
out=build/model_margins
supplies=0.8,0.9,1.0,1.08,1.2,1.32

# hold and read at each corner's own temperature
signoff sim $config model_margins --corner tt,ss,ff,sf,fs --samples 2 -j 2 --at vdd=$supplies --out $out/corner

# write at 0 C as its row runs it, where the corner is not at 0 C already
signoff sim $config model_margins --corner tt,ff,fs --samples 2 -j 2 --at vdd=$supplies --at temp=0 --out $out/cold

# the hold_snm and write_margin rows at 0.9 V
signoff sim $config hold_margin write_margin -j 2 --out $out/rows
