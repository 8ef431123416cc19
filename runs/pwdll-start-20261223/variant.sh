#!/bin/bash
# variant.sh NAME CORNER [DECK]: run the scratch deck (default alone1) on build/var/NAME/vupe_pwdll.spice
n=$1; c=$2; deck=${3:-alone1}
cells='"vupe_pwdll"'
[ "$deck" = pwdll ] && cells='"vupe_txmux", "vupe_pwgen", "vupe_pwdll", "vupe_txdrv", "vupe_pad"'
deckpath=runs/pwdll-start-20261223/$deck.sp
case $deck in pwdll*|pwdll_q) cells='"vupe_txmux", "vupe_pwgen", "vupe_pwdll", "vupe_txdrv", "vupe_pad"';; esac
cd "$(dirname "$0")/../.."
d=build/var/$n
cat > $d/cfg_${deck}_$c$SUF.toml <<EOT
include = "signoff/vupe.limits.toml"
[library]
cells = ["vupe_txmux", "vupe_pwgen", "vupe_pwdll", "vupe_txdrv", "vupe_pad"]
schematic = "spice/{cell}.spice"
[[cell]]
name = "vupe_pwdll"
schematic = "$d/vupe_pwdll.spice"
[[bench]]
name = "$deck"
deck = "$deckpath"
cell = [$cells]
minutes = 120
EOT
signoff sim $d/cfg_${deck}_$c$SUF.toml $deck --corner $c ${AT:-} --out $d/$c$SUF > $d/$c$SUF.out 2>&1
