#!/bin/sh
# usage: flow/run.sh WORK_FOLDER [CONFIG]
# CONFIG is the design configuration, flow/config.mk (the controller) unless given
set -e

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: $0 WORK_FOLDER [CONFIG]" >&2
    exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
config=${2:-$flow_dir/config.mk}
if [ ! -f "$config" ]; then
    echo "no design configuration $config" >&2
    exit 2
fi
config=$(cd "$(dirname "$config")" && pwd)/$(basename "$config")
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
    DESIGN_CONFIG="$config" \
    WORK_HOME="$work" \
    NUM_CORES="$cores"
