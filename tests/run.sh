#!/usr/bin/env bash
# make test: unit tests, a build from source, and the sign-off run
set -u
cd "$(dirname "$0")/.."

passed=0
failed=0
log=build/test
mkdir -p "$log"

# Run one stage, print its time and count it
stage() {
    local name=$1
    shift
    local start=$SECONDS
    echo "== $name"
    if "$@"; then
        passed=$((passed + 1))
        echo "== $name: passed in $((SECONDS - start)) s"
    else
        failed=$((failed + 1))
        echo "== $name: FAILED in $((SECONDS - start)) s"
    fi
}

# Only SIGNOFF PASS is signed off; OPEN means every failure has a pending row
signoff_run() {
    signoff run signoff/clamp_lv.toml 2>&1 | tee "$log/signoff.txt"
    case "$(tail -n 1 "$log/signoff.txt")" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) return 0 ;;
        *) return 1 ;;
    esac
}

# Our own checks. One that fails while its row stands in signoff/pending is
# printed as open, as signoff does; one that passes while its row still stands
# fails, since a met row must leave the list.
own_check() {
    local key=$1 name=$2
    shift 2
    local start=$SECONDS listed=0
    grep -q -E "^$key\s" signoff/pending && listed=1
    echo "== $name"
    if "$@"; then
        if [ "$listed" -eq 1 ]; then
            failed=$((failed + 1))
            echo "== $name: passed in $((SECONDS - start)) s, but $key still stands in signoff/pending; FAILED"
        else
            passed=$((passed + 1))
            echo "== $name: passed in $((SECONDS - start)) s"
        fi
    elif [ "$listed" -eq 1 ]; then
        echo "== $name: OPEN in $((SECONDS - start)) s, listed in signoff/pending as $key"
    else
        failed=$((failed + 1))
        echo "== $name: FAILED in $((SECONDS - start)) s"
    fi
}

total_start=$SECONDS

# The unit tests run on one core beside the build and the sign-off, which
# would otherwise leave the second core of a two-core machine idle for them
rm -f "$log/unit.status"
(
    start=$SECONDS
    tclsh tests/all.tcl > "$log/unit.txt" 2>&1
    echo "$? $((SECONDS - start))" > "$log/unit.status"
) &
unit_pid=$!

stage build make all
own_check greenrail:check:guard_ring guard_ring make check-ring
own_check greenrail:check:current_density current_density make check-straps
stage signoff signoff_run
own_check greenrail:proof:prediction proof make proof
own_check greenrail:views:verilog_a model make model-compare

# Unit tests count case by case, and a runner that prints no count, or one
# that exits with an error, is a failure
echo "== unit"
wait "$unit_pid"
unit_status=missing
unit_time=unknown
[ -f "$log/unit.status" ] && read -r unit_status unit_time < "$log/unit.status"
cat "$log/unit.txt"
counts=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log/unit.txt" | tail -n 1)
if [ -n "$counts" ]; then
    passed=$((passed + ${counts%% passed*}))
    missed=${counts#*, }
    failed=$((failed + ${missed%% failed}))
    if [ "$unit_status" != 0 ] && [ "${missed%% failed}" -eq 0 ]; then
        failed=$((failed + 1))
        echo "unit: the runner counted no failure but exited with status $unit_status"
    fi
else
    failed=$((failed + 1))
    echo "unit: the runner printed no count"
fi
echo "== unit: done in $unit_time s, with exit status $unit_status"

echo "== open items (signoff/pending)"
grep -v -E '^\s*(#|$)' signoff/pending
echo "== make test took $((SECONDS - total_start)) s"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
