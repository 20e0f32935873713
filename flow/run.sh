#!/bin/sh
# usage: flow/run.sh WORK_DIR [make targets]
set -eu

here=$(cd "$(dirname "$0")" && pwd)
work=${1:?usage: flow/run.sh WORK_DIR [make targets]}
shift
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# every run starts from an empty work folder, so no stale step is reused
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

exec make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
