# Placeholder: an empty la_first until the drawn block replaces this script
load la_first -silent
gds write build/layout/la_first.gds
quit -noprompt
