#!/usr/bin/env bash
# Print a Python 3.11 interpreter. pyenv's shims need HOME, which CI may leave
# empty, so the versions folder is searched directly after PATH.
for candidate in "$(command -v python3.11 2>/dev/null)" \
    ${PYENV_ROOT:+"$PYENV_ROOT"/versions/3.11*/bin/python3.11} \
    /root/.pyenv/versions/3.11*/bin/python3.11 /usr/bin/python3.11 /usr/local/bin/python3.11; do
  if [ -n "$candidate" ] && [ -x "$candidate" ] && "$candidate" -c 'import sys; assert sys.version_info[:2] == (3, 11)' 2>/dev/null; then
    echo "$candidate"
    exit 0
  fi
done
echo "find-python: no Python 3.11 interpreter found" >&2
exit 1
