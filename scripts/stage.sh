#!/usr/bin/env bash
# One stage of make ci against its budget

set -u
: "${2?usage: stage.sh NAME BUDGET COMMAND...}"
name=$1
budget=$2
shift 2

echo "==== stage $name (budget $budget s)"
start=$(date +%s%N)
"$@"
status=$?
tenths=$(( ($(date +%s%N) - start) / 100000000 ))

# Children's user and system time, from the second line of 'times'.
# It runs in this shell, since a subshell would report its own children.
# A busy machine inflates the wall time but not this.
record=$(mktemp)
times > "$record"
read -r user system < <(sed -n 2p "$record" | sed 's/\([0-9]*\)m\([0-9.]*\)s/\1 \2/g' | awk '{printf "%.1f %.1f\n", $1 * 60 + $2, $3 * 60 + $4}')
rm -f "$record"
verdict="within budget"
[ $(( tenths / 10 )) -ge "$budget" ] && verdict="OVER BUDGET"
echo "==== stage $name: $(( tenths / 10 )).$(( tenths % 10 )) s of $budget s, $verdict, CPU $user s user + $system s system, exit $status"
exit $status
