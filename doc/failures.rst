Design failures
===============

Each failure met while designing, with its cause and its fix. Runs are named by bench and corner.

