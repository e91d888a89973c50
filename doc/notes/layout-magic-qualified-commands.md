# Magic commands called with a namespace prefix

The opamp1 script keeps its procs in namespace opamp1. Calling Magic's commands there as
`::box values ...` made the script stop with an error that had an empty message. The same call
without the leading `::` works, so the script calls box, paint, select, getcell and the others
unqualified, and names none of its own procs after them.
