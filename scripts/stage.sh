#!/usr/bin/env bash
# Runs one stage of the build or test and prints its wall time: stage.sh NAME COMMAND...
set -uo pipefail
name=$1
shift
start=$(date +%s)
"$@"
status=$?
echo "stage $name: $(( $(date +%s) - start )) s, exit $status"
exit $status
