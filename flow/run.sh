#!/bin/sh
# usage: flow/run.sh WORK_FOLDER
set -e

if [ $# -ne 1 ]; then
    echo "usage: $0 WORK_FOLDER" >&2
    exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

case "$work" in
    "$FLOW_HOME"|"$FLOW_HOME"/*)
        echo "the work folder must lie outside $FLOW_HOME" >&2
        exit 2
        ;;
esac

cores=$(nproc)
[ "$cores" -gt 2 ] && cores=2

# abc hangs where TMPDIR is long
export TMPDIR=/tmp

cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$cores"
