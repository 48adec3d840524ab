#!/bin/sh
# Writes a fault patch from sed scripts on files: make_patch.sh FILE SCRIPT HEADER [FILE SCRIPT ...] > NAME.patch
set -e
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
file=$1 script=$2 header=$3
shift 3
printf '%s\n\n' "$header"
while :; do
  mkdir -p "$work/a/$(dirname "$file")" "$work/b/$(dirname "$file")"
  cp "$file" "$work/a/$file"
  sed "$script" "$file" > "$work/b/$file"
  (cd "$work" && diff -u "a/$file" "b/$file" | sed '1,2s/\t.*//') || true
  [ $# -ge 2 ] || break
  file=$1 script=$2
  shift 2
done
