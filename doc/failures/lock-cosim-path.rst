Lock run without its logic in a mixed-case folder
=================================================

A fresh-clone CI run under a temporary folder with capitals in its name (``/tmp/tmp.ldbNTSEPqJ``) ended every lock run with "rel is low at the end of the run". Each lock log showed the cosimulator looking for ``/tmp/tmp.ldbntsepqj/x/build/rtl/lock_logic.vvp`` and reporting 0 of its 28 inputs and 26 outputs. ngspice lowercases the path inside ``sim_args``, so the Icarus image was not found, the d_cosim instance ran with no ports and the logic never released the detector. ngspice still exited 0, and the bench only noticed the missing release. Runs in the project's own folder, whose path has no capitals, never showed it, and neither did the earlier fresh-clone runs that were made in lowercase folders.

The bench now copies the image into its run folder and names it there without a path (ngspice runs in that folder), and it fails a run whose log shows the image unopened or the cosimulator's ports missing. A 1 ns run of the lock deck in a folder named with capitals loaded the logic with its ports. A unit test checks that the deck names the image without a path and in lower case, and that both log lines fail the run.
