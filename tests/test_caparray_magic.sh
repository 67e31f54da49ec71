#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_caparray_magic.sh  KUMA MIM array cases run in Magic
# ----------------------------------------------------------------------------
exec "$(dirname "$0")/lib/magic_run.sh" caparray_magic_cases
