===================
Pocna design notes
===================

1 Failures met during design
============================

Each design failure met on the way is kept here with its cause and its fix.
The run that showed it is named where one was kept.

