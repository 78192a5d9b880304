Design failures
===============

Each entry gives what failed, its cause, its fix and the run that showed it.

