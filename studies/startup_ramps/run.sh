#!/bin/bash
# Start-up in a 0 to 3.6 V ramp of 100 ns and of 10 us at tt and ss_hot, on the extracted
# bias_gen and gilbert_core (signoff sim of the startup bench). Outside CI.
#   make build && bash studies/startup_ramps/run.sh
# Each run goes on 14 us after its ramp, as the 1 us bench does (stop_us 15); the 100 ns ramp
# also 30 us after it.
set -eu
cd "$(dirname "$0")/../.."
out=build/studies/startup_ramps
mkdir -p "$out"
run() {
    local tag=$1 ramp=$2 stop=$3
    signoff sim signoff/rx_mixer.toml startup --corner tt,ss_hot -j 2 \
        --at ramp_us=$ramp --at stop_us=$stop --out "$out/$tag" > "$out/$tag.log" 2>&1
}
run ramp_100ns 0.1 14.1 &
run ramp_100ns_long 0.1 30.1 &
run ramp_10us 10 24 &
wait
for tag in ramp_100ns ramp_100ns_long ramp_10us; do
    for corner in tt ss_hot; do
        post=$(ls "$out/$tag/spec/startup/${corner}"_ramp_us_*/post.log)
        grep -q '^vce_max_v = ' "$post" || { echo "startup_ramps: $tag $corner: no figures" >&2; exit 1; }
        grep -E '^(vce_max_v|vce_max_us|t_start_us|ref_settle_us|legs_settled|tail_at_3v2_ma) = ' "$post" \
            | sed "s/^/$tag $corner /"
    done
done
