# Two layout builds at once

With two planted layout faults in `signoff/maira.toml` (one in `maira_ti`, one in `maira_dac`), the faults check of the sign-off run built both patched layouts at the same time, and the build of `maira_ti` stopped while it loaded the kit's PCell library: `FileNotFoundError: /tmp/bondpad_code_pre.py`. The library writes each preprocessed PCell module under a fixed name in the temporary folder, loads it and deletes it, so the second build found the first one's file gone. Signoff counts a fault whose build fails as not caught, and the check failed.

`layout/kit.py` now points Python's temporary folder at a folder of its own while the library loads and removes it afterwards. Three block scripts run at once built without error, and every GDS has the same shapes and labels as before (compared with gdstk).
