==================
RADEL design notes
==================

1. Design failures
==================

Each failure met while designing RADEL is kept here with its cause and the fix
that was applied. Figures name the bench and corner that showed them.

