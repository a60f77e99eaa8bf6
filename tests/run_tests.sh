#!/usr/bin/env bash
# Project tests, then the whole sign-off
set -u
cd "$(dirname "$0")/.."
mkdir -p build/tests
passed=0
failed=0

# run one test program and count its PASS and FAIL lines
run_test() {
    local name=$1
    shift
    echo "== $name"
    local output status
    output=$("$@" 2>&1)
    status=$?
    echo "$output"
    local good bad
    good=$(grep -c '^PASS ' <<<"$output")
    bad=$(grep -c '^FAIL ' <<<"$output")
    if [ "$status" -ne 0 ] && [ "$bad" -eq 0 ]; then
        echo "FAIL $name: exited $status without naming a failed case"
        bad=1
    fi
    if [ "$good" -eq 0 ] && [ "$bad" -eq 0 ]; then
        echo "FAIL $name: ran no case"
        bad=1
    fi
    passed=$((passed + good))
    failed=$((failed + bad))
}

run_test lane_tools build/tests/test_lane_tools
run_test eye build/tests/test_eye
run_test margin build/tests/test_margin
run_test params build/tests/test_params tests/cases/model_synthetic.params
run_test channel build/tests/test_channel
run_test link build/tests/test_link tests/cases/model_synthetic.params
run_test pi_code python3 tests/test_pi_code.py
run_test channel_pulse python3 tests/test_channel_pulse.py
run_test bench_figures python3 tests/test_bench_figures.py

# judge the lane
echo "== signoff run signoff/lane.toml"
signoff run signoff/lane.toml
signoff_status=$?

echo "== signoff/pending"
cat signoff/pending

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$signoff_status" -eq 0 ]
