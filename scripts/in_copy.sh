#!/usr/bin/env bash
# Run a command from the root of a project copy that scripts/variant.py made
set -euo pipefail

folder=$1
shift

# Say what the copy changed, for the record
cat "$folder/VARIANT.txt"

# Keep --out relative to this project, so that the record finds the run's table
arguments=()
previous=""
for argument in "$@"; do
    if [ "$previous" = "--out" ]; then
        argument=$(realpath -m "$argument")
    fi
    arguments+=("$argument")
    previous=$argument
done

cd "$folder"
exec "${arguments[@]}"
