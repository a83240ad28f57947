## Changes from the last run
