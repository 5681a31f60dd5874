#!/bin/sh
exec python3 "$(dirname "$0")/model_bench.py" "$@"
