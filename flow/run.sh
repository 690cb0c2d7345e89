#!/usr/bin/env bash
# Readout slice flow
set -euo pipefail
cd "$(dirname "$0")/.."
exec python3 -m gerstrip.flow "$@"
