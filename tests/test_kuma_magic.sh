#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_kuma_magic.sh  KUMA pair, guard and lef cases run in Magic
# ----------------------------------------------------------------------------
exec "$(dirname "$0")/lib/magic_run.sh" kuma_magic_cases
