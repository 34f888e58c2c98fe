#!/usr/bin/env bash
# Test the project: unit tests, a rebuild from source with the routed block, characterisation, then sign-off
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

step "unit tests" "$PY" -m pytest
step "build cells and block" "$AXMEL" build block
step "characterise" "$AXMEL" lib
step "margins" "$AXMEL" margins
step "wide-metal spacing" "$AXMEL" check wide build/gds/*.gds build/block/mcml_block.gds
step "signoff mcml" signoff run signoff/mcml.toml

echo "== signoff/pending"
sed 's/^/  /' signoff/pending
echo "== wall time of each step"
printf '  %s\n' "${times[@]}"
exit "$failed"
