#!/bin/sh
# Writes a fault patch from a sed script on one file: make_patch.sh FILE SCRIPT HEADER > NAME.patch
set -e
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/a/$(dirname "$1")" "$work/b/$(dirname "$1")"
cp "$1" "$work/a/$1"
sed "$2" "$1" > "$work/b/$1"
printf '%s\n\n' "$3"
cd "$work" && diff -u "a/$1" "b/$1" | sed '1,2s/\t.*//' || true
