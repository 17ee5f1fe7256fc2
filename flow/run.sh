#!/bin/sh
# usage: flow/run.sh WORK_FOLDER [ORFS target...]
set -eu

if [ $# -lt 1 ]; then
    echo "usage: $0 WORK_FOLDER [TARGET...]" >&2
    exit 2
fi

flow=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "$1")
shift

case "$work/" in
    "$(realpath -m "$FLOW_HOME")"/*)
        echo "work folder $work is inside FLOW_HOME" >&2
        exit 2 ;;
esac

# run from the work folder, because some steps write into the current directory
mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    "$@"
