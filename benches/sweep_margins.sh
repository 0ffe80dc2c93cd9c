#!/bin/sh
# model_margins over the datasheet's supplies and down below vret, for doc/figures/plot_margins.py; outside CI
set -e
config=signoff/veescaledsram.toml
out=build/model_margins
supplies=0.8,0.9,1.0,1.08,1.2,1.32
low=0.2,0.25,0.3,0.35,0.4,0.45,0.5,0.55,0.6,0.65,0.7,0.75
hold_only="--at read_square=0 --at write_square=0"

# hold alone below 0.8 V at both temperatures, from the retention supply down to where cells fail
signoff sim $config model_margins --corner tt,ss,ff,sf,fs --samples 2 -j 2 --at vdd=$low --at temp=0,70 $hold_only --out $out/low

# every population at 0 C, where the write row runs
signoff sim $config model_margins --corner tt,ss,ff,sf,fs --samples 2 -j 2 --at vdd=$supplies --at temp=0 --out $out/cold

# hold alone at 70 C
signoff sim $config model_margins --corner tt,ss,ff,sf,fs --samples 2 -j 2 --at vdd=$supplies --at temp=70 $hold_only --out $out/hot

# a masked column's square with and without the wordline assist, at both temperatures
signoff sim $config model_margins --corner tt,ss,ff,sf,fs --samples 2 -j 2 --at vdd=$supplies --at temp=0,70 $hold_only --at half_select=1 --out $out/half_select

# the hold_snm, write_margin and retention_hold_snm rows
signoff sim $config hold_margin write_margin -j 2 --out $out/rows
