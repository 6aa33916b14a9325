Flow bench check of FLOW_HOME
=============================

The flow bench first looked for the flow's ``Makefile`` under ``$FLOW_HOME`` without checking
that the variable was set. With it unset, the path became the project's own ``Makefile``, the
check passed, and the bench failed only later in ``flow/run.sh``, with a message that named the
flow's exit code instead of the cause. The bench now fails at once with a message when
``FLOW_HOME`` is unset or empty. It failed in both versions, so no figure was ever printed.
