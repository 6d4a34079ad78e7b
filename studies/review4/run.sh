#!/usr/bin/env bash
# Review 4: runs case1..case3 and r8_all_filtered one after another, each in its own temporary folder, and prints
# their `name = value` lines. Exit 1 when ngspice exits non-zero, reports an error or aborts, or
# an expected name is missing or not a number. Folders (with ngspice.log) stay in /tmp/review4.
# About 50 s in all (case2: 45 s).
#   bash studies/review4/run.sh        (from the project root, after make build)
set -u
here="$(cd "$(dirname "$0")" && pwd)"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export PDK=ihp-sg13g2

declare -A expect
expect[case1_startup_vce]="a_vce_quad_max_v a_v_qep_v a_v_qen_v a_vbe_quad_v a_v_outp_v a_v_tail_v
  a_vce_in_max_v a2_vce_quad_max_v a2_v_qep_v a2_vce_in_max_v
  b_vce_quad_max_0_1us_v b_vce_quad_max_0_10us_v b_t_peak_us b_vb_lo_at_1us_v b_v_qep_at_1us_v
  b_vce_quad_at_10us_v b_vce_in_max_0_10us_v
  c_vce_quad_max_0_1us_v c_vce_in_max_0_1us_v c_vce_quad_max_0_2us_v c_vce_in_max_0_2us_v
  c_vce_quad_at_2us_v c_vce_in_at_2us_v"
expect[case2_psrr_phases]="$(for o in os nos; do for t in n2 n32 n64 n2x; do
    printf 'h_vv_%s_%s h_db_%s_%s psrr_db_%s_%s ' $t $o $t $o $t $o; done; done)
  tran_points tran_amp_v h_vv_os_tran h_db_os_tran psrr_db_os_tran"
expect[case3_settling]="tau_us f_pole_khz v_at_1us_v v_at_1us_hand_v t_within_1pct_us
  t_within_1pct_hand_us points_1us_at_20ps points_10us_at_20ps points_10us_at_1ns
  points_this_run_12us_at_1ns"
expect[r8_all_filtered]="r8_vce_quad_max_v r8_t_quad_max_us r8_vce_in_max_v r8_vb_lo_at_12us_v
  r8_vb_rf_at_12us_v"

num='^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'
fail=0
for deck in case1_startup_vce case2_psrr_phases case3_settling r8_all_filtered; do
    mkdir -p /tmp/review4
    dir="$(mktemp -d /tmp/review4/run.${deck}.XXXXXX)"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
    echo 'set num_threads=1' >> "$dir/.spiceinit"
    echo "# $deck ($dir)"
    (cd "$dir" && ngspice -b "$here/$deck.sp" > ngspice.log 2>&1)
    rc=$?
    if [ $rc -ne 0 ]; then
        echo "FAIL $deck: ngspice exit $rc (see $dir/ngspice.log)"; fail=1
    fi
    # gmin stepping and the rppd vmax notes during op iterations are not failures; these are:
    if grep -q -i -E 'error|aborted|timestep too small|source stepping failed|no convergence' \
        "$dir/ngspice.log"; then
        echo "FAIL $deck: ngspice reported an error (see $dir/ngspice.log)"; fail=1
    fi
    grep -E '^[a-z0-9_]+ = ' "$dir/ngspice.log"
    for name in ${expect[$deck]}; do
        value="$(grep -E "^$name = " "$dir/ngspice.log" | tail -1 | sed -e "s/^$name = //" -e 's/[[:space:]]*$//')"
        if [ -z "$value" ]; then
            echo "FAIL $deck: $name missing"; fail=1
        elif ! [[ "$value" =~ $num ]]; then
            echo "FAIL $deck: $name = '$value' is not a number"; fail=1
        fi
    done
done
exit $fail
