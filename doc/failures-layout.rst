Load row of OTA1 off its centroid
---------------------------------
The first OTA1 layout placed the static loads (three units a side) and the steered loads (two a side) in one
row as ``load_p load_n trim_p trim_n load_p load_n trim_n trim_p load_n load_p``. Three units a side in a row
of ten have no common centroid, and the centroids of the two static loads sat a third of a pitch apart. A dummy now
stands at the middle of the row, with ``load_p load_n trim_p trim_n load_n`` on its left and the mirror order
on its right, so every load shares the dummy's centroid. DRC and LVS stayed clean
(``signoff run signoff/ota1.toml``), and ``tests/test_layout_ota1.py`` checks the centroids of every matched
row.
