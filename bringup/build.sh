#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
output=${1:-$root/build/bringup/libobeliq_bringup.so}

mkdir -p "$(dirname "$output")"
g++ -O2 -shared -fPIC -Wall -Wextra -Werror -o "$output" "$root/bringup/obeliq.c"
