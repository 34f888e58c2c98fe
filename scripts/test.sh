#!/usr/bin/env bash
# Test the project: a rebuild from source with the routed block, unit tests, characterisation, then sign-off
set -uo pipefail
cd "$(dirname "$0")/.."

PY=.venv/bin/python
AXMEL=.venv/bin/axmel
times=()
failed=0

# Run one step and keep its wall time
step() {
  local name=$1
  shift
  echo "== $name: $*"
  local start=$SECONDS
  "$@"
  local status=$?
  times+=("$(printf '%-28s %5d s  exit %d' "$name" $((SECONDS - start)) "$status")")
  [ "$status" -eq 0 ] || failed=1
  return "$status"
}

# Print the pending list and the step times
report() {
  echo "== signoff/pending"
  sed 's/^/  /' signoff/pending
  echo "== wall time of each step"
  printf '  %s\n' "${times[@]}"
}

# Stop after a failed step whose output a later step reads, so that nothing judges an old file
stop() {
  echo "== stopped: a later step would read what the failed step did not write"
  report
  exit 1
}

step "build cells and block" "$AXMEL" build block || stop
step "unit tests" "$PY" -m pytest
step "characterise" "$AXMEL" lib || stop
step "margins" "$AXMEL" margins
step "wide-metal spacing" "$AXMEL" check wide build/gds/*.gds build/block/mcml_block.gds
step "signoff mcml" signoff run signoff/mcml.toml

report
exit "$failed"
