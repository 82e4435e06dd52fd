..  ==========================================================================
..  failures.rst             design failures met and their fixes
..  ==========================================================================

=================
Design failures
=================

Each failure met during design is kept here with its cause and its fix.

