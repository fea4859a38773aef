#!/usr/bin/env bash
# One stage of make ci against its budget

set -u
name=$1
budget=$2
shift 2

echo "==== stage $name (budget $budget s)"
start=$(date +%s%N)
"$@"
status=$?
tenths=$(( ($(date +%s%N) - start) / 100000000 ))
verdict="within budget"
[ $(( tenths / 10 )) -ge "$budget" ] && verdict="OVER BUDGET"
echo "==== stage $name: $(( tenths / 10 )).$(( tenths % 10 )) s of $budget s, $verdict, exit $status"
exit $status
