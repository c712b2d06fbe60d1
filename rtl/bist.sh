#!/bin/sh
# March C- controller benches in Icarus

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/bist}
case $out in /*) ;; *) out=$PWD/$out ;; esac
model=$root/model/flest_model.sv
cases=$root/tests/cases/bist

fatal() {
    printf 'bist: %s\n' "$*" >&2
    exit 1
}

# build NAME TOP MODEL
build() {
    iverilog -g2012 -I "$root/tests/bist" -o "$out/$1.vvp" -s "$2" "$root/tests/bist/$2.sv" "$root/rtl/march_bist.sv" "$3" \
        > "$out/$1.compile.log" 2>&1 || {
        cat "$out/$1.compile.log" >&2
        fatal "$1 does not compile"
    }
}

# simulate NAME [PLUSARG]
simulate() {
    bench=$1
    shift
    vvp -n "$out/$bench.vvp" "$@" < /dev/null > "$out/$bench.log" 2>&1 || {
        tail -n 20 "$out/$bench.log" >&2
        fatal "$bench: the simulation failed"
    }
    grep -q '^check_failures = [0-9][0-9]*$' "$out/$bench.log" || fatal "$bench: the bench did not finish"
}

# figure NAME FIGURE
figure() {
    value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$out/$1.log")
    [ -n "$value" ] || fatal "$1: no $2 in $out/$1.log"
    echo "$value"
}

# checks NAME PREFIX: the first failed checks of a bench
checks() {
    sed -n "s/^check: /$2/p" "$out/$1.log" | head -n 3
    count=$(figure "$1" check_failures) || exit 1
    [ "$count" -le 3 ] || echo "$2$count failed checks in all, listed in $out/$1.log"
}

# verdict NAME MODE: the fail pin when done rose in that mode's run
verdict() {
    value=$(sed -n "s/^result $2 fail=\([01xz]\).*/\1/p" "$out/$1.log")
    [ -n "$value" ] || fatal "$1: no $2-mode result in $out/$1.log"
    echo "$value"
}

# unmatched SCRIPT: the edits of a sed script that match no line of the
# model, or that are neither a substitution nor an insertion at a pattern
unmatched() {
    inserted=no
    while IFS= read -r line; do
        if [ $inserted = yes ]; then
            case $line in *\\) ;; *) inserted=no ;; esac
            continue
        fi
        case $line in
            '' | '#'*) continue ;;
            s*) probe="${line}p" ;;
            /*[aic]\\)
                probe="${line%[aic]\\}p"
                inserted=yes
                ;;
            *)
                printf "%s\n" "$line"
                continue
                ;;
        esac
        [ -n "$(sed -n "$probe" "$model")" ] || printf "%s\n" "$line"
    done < "$1"
}

[ -f "$model" ] || fatal "no model at model/flest_model.sv"
[ -f "$cases/cases" ] || fatal "no case list at tests/cases/bist/cases"
rm -rf "$out/cases"
mkdir -p "$out/cases" || fatal "cannot make $out"

# good model
build good march_tb "$model"
simulate good
sed -n 's/^run \(.*\)/good model, \1/p' "$out/good.log"
checks good "good model: "
failures=$(figure good check_failures) || exit 1

# reset
build reset reset_tb "$model"
simulate reset
checks reset "reset: "
reset_failures=$(figure reset check_failures) || exit 1
unknown_inputs=$(figure reset unknown_inputs) || exit 1
unknown_outputs=$(figure reset unknown_outputs) || exit 1
[ "$unknown_inputs" -eq 0 ] || fatal "reset: $unknown_inputs edges with an unknown input, so the outputs cannot be judged"
sed -n 's/^\([0-9]* clock edges sampled.*\)/reset: \1/p' "$out/reset.log"
failures=$((failures + reset_failures))

# fault cases
while read -r name expected_normal expected_test; do
    case $name in '' | '#'*) continue ;; esac
    [ -f "$cases/$name.sed" ] || fatal "case $name: no $name.sed"
    case $expected_normal$expected_test in
        00) fatal "case $name: a case must expect fail in at least one mode" ;;
        [01x][01x]) ;;
        *) fatal "case $name: '$expected_normal $expected_test' is not a fail pin for each mode (0, 1 or x)" ;;
    esac
    missing=$(unmatched "$cases/$name.sed")
    [ -z "$missing" ] || fatal "case $name: this edit matches nothing in the model, or bist.sh cannot check it: $missing"
    mkdir -p "$out/cases/$name"
    copy=$out/cases/$name/flest_model.sv
    sed -f "$cases/$name.sed" "$model" > "$copy" || fatal "case $name: sed failed"
    build "cases/$name" march_tb "$copy"
    simulate "cases/$name" +fault
    normal=$(verdict "cases/$name" normal) || exit 1
    test=$(verdict "cases/$name" test) || exit 1
    bench_failures=$(figure "cases/$name" check_failures) || exit 1

    listed=no
    grep -qx "$name" "$cases/known_misses" 2> /dev/null && listed=yes

    case $normal$test in
        "$expected_normal$expected_test") outcome=caught ;;
        00) outcome=missed ;;
        *) outcome="fail $normal in normal mode and $test in test mode, where $expected_normal and $expected_test were expected" ;;
    esac

    failed=no
    if [ "$outcome" = missed ] && [ $listed = yes ]; then
        echo "case $name: listed miss"
    elif [ "$outcome" = caught ] && [ $listed = yes ]; then
        echo "case $name: caught, though listed as a known miss"
    else
        echo "case $name: $outcome"
        [ "$outcome" = caught ] || failed=yes
    fi
    sed -n 's/^result \([a-z]*\) fail=\([1xz]\), rose at /  \1 mode, fail went to \2 at /p' "$out/cases/$name.log"
    checks "cases/$name" "  bench: "
    [ "$bench_failures" -eq 0 ] || failed=yes
    [ $failed = no ] || failures=$((failures + 1))
done < "$cases/cases"

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
